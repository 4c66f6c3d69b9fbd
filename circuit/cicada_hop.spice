* cicada_hop: the whole carrier generator

* Instance order is the mismatch draw order: every block deck that feeds the model keeps the
* leaves below as a prefix, in this order.
.subckt cicada_hop VDD VSS LOI_P LOI_N LOQ_P LOQ_N CK_P CK_N IREF BAND1 BAND0 HOP RST_N
+ PH3 PH2 PH1 PH0 GN3 GN2 GN1 GN0 OUT_P OUT_N

XBIAS IREF TAIL_I TAIL_Q TAIL_OP TAIL_ON IB_QBUF IB_DIV VDD VSS bias_tree
XCORE LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q CAP_A CAP_B VSS mixer_core
XQBUF LOI_P LOI_N LOQ_P LOQ_N PH3 PH2 PH1 PH0 GN3 GN2 GN1 GN0 LO_IP LO_IN LO_QP LO_QN IB_QBUF VDD VSS quad_buffer
XDIV CK_P CK_N DIV_CW DIV_CCW DIV_DC IF_IP IF_IN IF_QP IF_QN IB_DIV VDD VSS divider
XLOAD TANK_P TANK_N VDD VSS load_inductor
XOUT TANK_P TANK_N OUT_P OUT_N TAIL_OP TAIL_ON VDD VSS out_buffer
XLOGIC BAND1 BAND0 HOP RST_N DIV_CW DIV_CCW DIV_DC CAP_A CAP_B VDD VSS hop_logic

* wire estimates, 0.2 fF/um of metal 2-3 over the planned routes outside mixer_core. The tank,
* tail and band lines get theirs from the core's extraction.
CW_LOIP LO_IP VSS 20f
CW_LOIN LO_IN VSS 20f
CW_LOQP LO_QP VSS 20f
CW_LOQN LO_QN VSS 20f
CW_IFIP IF_IP VSS 15f
CW_IFIN IF_IN VSS 15f
CW_IFQP IF_QP VSS 15f
CW_IFQN IF_QN VSS 15f
CW_DIVCW DIV_CW VSS 10f
CW_DIVCCW DIV_CCW VSS 10f
CW_DIVDC DIV_DC VSS 10f
.ends cicada_hop
