* fsink: m_fsink as an ideal transconductance, 1.15 uS from fbias

.subckt m_fsink fbias fo vss
G1 fo vss fbias vss 1.15u
.ends
