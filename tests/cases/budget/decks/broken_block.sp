a block whose module holds a cell that does not exist
Vdd vdd 0 1.2
xblock a b q broken_block
.end
