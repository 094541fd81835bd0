# NPN13G2 EMITTERS (NX)
dict set nx input             4   ;# T1 T2
dict set nx load_diode        2   ;# D1 D2
dict set nx feedback_follower 2   ;# T3 T4
dict set nx output_follower   4   ;# T5 T6
dict set nx output_diode      2   ;# D5 D6
dict set nx ptat_q1           1   ;# Q1
dict set nx ptat_q2           8   ;# Q2
dict set nx helper            1   ;# QH
dict set nx helper_diode      1   ;# DH
dict set nx stack_diode       1   ;# DS1 DS2

# RPPD RESISTORS, W AND L IN M
dict set resistors rc {w 6e-6 l 3.33e-6}    ;# RC1 RC2
dict set resistors rf {w 1e-6 l 2.96e-6  ;# RF1 RF2
dict set resistors r3 {w 4e-6 l 1.87e-6}    ;# R3 R4
dict set resistors r5 {w 4e-6 l 0.635e-6}   ;# R5 R6

# REPLICA CAP_CMIM, W AND L IN M
dict set replica w 8.1e-6   ;# CR
dict set replica l 8.1e-6   ;# CR

# SINK DRAIN CURRENTS AT TT_27 WITH NO INPUT, IN A
dict set currents tail            5.55e-3   ;# MT, shared by T1 and T2
dict set currents feedback_sink_1 1.48e-3   ;# M3, under T3
dict set currents feedback_sink_2 1.48e-3   ;# M4, under T4
dict set currents output_sink_1   1.87e-3   ;# M5, under T5
dict set currents output_sink_2   1.87e-3   ;# M6, under T6
