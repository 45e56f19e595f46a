* pair, as an extraction would give it
.subckt pair d e q VDD VSS
X1 d e m_x VDD VSS C2_X1
X2 q m_x VDD VSS sg13g2_inv_1
C1 m_x 0 1.5f
C2 m_x q 0.5f
C3 q VDD 0.25f
.ends pair
