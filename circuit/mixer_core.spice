* mixer_core: the drawn core, SSB mixer and band bank

.subckt mixer_core LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q CAP_A CAP_B VSS
XMIX LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q VSS ssb_mixer
XBANK TANK_P TANK_N CAP_A CAP_B VSS band_bank
.ends mixer_core
