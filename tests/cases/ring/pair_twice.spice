* pair with a second C-element on the same inputs
.subckt pair d e q VDD VSS
X1 d e m_x VDD VSS C2_X1
X3 d e n_x VDD VSS C2_X1
X2 q m_x VDD VSS sg13g2_inv_1
C1 m_x 0 1.5f
.ends pair
