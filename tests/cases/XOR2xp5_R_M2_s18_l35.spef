// Written by `islet nets`; do not edit
// net XOR2xp5_R_M2_s18_l35, role holdout: XOR2xp5_ASAP7_75t_R drives 35 um of M2 at 0.018 um spacing into INVx1_ASAP7_75t_R
// victim v between aggressors a1 and a2, 10 pi sections each, coupling between matching nodes
// generator: seed 20261220, holdout lengths drawn from 20 to 160 um
// M2 per um: R 0.0462311 kohm, C 0.184542 fF = 2 x Cc 0.0832617 + Cg 0.0180186, C1 0.90236 (rcx_patterns.rules line 404 times 0.954922, the C of setRC.tcl line 4 over the rules' total at minimum spacing)
// length limit 87.7072 um: 2 x 23.04 fF shipped table load less the receiver pin 0.683716 fF, over Cg + 2 x 3 x Cc
*SPEF "IEEE 1481-1998"
*DESIGN "XOR2xp5_R_M2_s18_l35"
*DATE "not recorded"
*VENDOR "ISLET"
*PROGRAM "islet nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET v 6.45897
*CONN
*I dv:Y O *D XOR2xp5_ASAP7_75t_R
*I rv:A I *D INVx1_ASAP7_75t_R
*CAP
1 dv:Y 0.0315326
2 v:1 0.0630652
3 v:2 0.0630652
4 v:3 0.0630652
5 v:4 0.0630652
6 v:5 0.0630652
7 v:6 0.0630652
8 v:7 0.0630652
9 v:8 0.0630652
10 v:9 0.0630652
11 rv:A 0.0315326
12 dv:Y da1:Y 0.145708
13 dv:Y da2:Y 0.145708
14 v:1 a1:1 0.291416
15 v:1 a2:1 0.291416
16 v:2 a1:2 0.291416
17 v:2 a2:2 0.291416
18 v:3 a1:3 0.291416
19 v:3 a2:3 0.291416
20 v:4 a1:4 0.291416
21 v:4 a2:4 0.291416
22 v:5 a1:5 0.291416
23 v:5 a2:5 0.291416
24 v:6 a1:6 0.291416
25 v:6 a2:6 0.291416
26 v:7 a1:7 0.291416
27 v:7 a2:7 0.291416
28 v:8 a1:8 0.291416
29 v:8 a2:8 0.291416
30 v:9 a1:9 0.291416
31 v:9 a2:9 0.291416
32 rv:A ra1:A 0.145708
33 rv:A ra2:A 0.145708
*RES
1 dv:Y v:1 0.161809
2 v:1 v:2 0.161809
3 v:2 v:3 0.161809
4 v:3 v:4 0.161809
5 v:4 v:5 0.161809
6 v:5 v:6 0.161809
7 v:6 v:7 0.161809
8 v:7 v:8 0.161809
9 v:8 v:9 0.161809
10 v:9 rv:A 0.161809
*END

*D_NET a1 3.54481
*CONN
*I da1:Y O *D XOR2xp5_ASAP7_75t_R
*I ra1:A I *D INVx1_ASAP7_75t_R
*CAP
1 da1:Y 0.0315326
2 a1:1 0.0630652
3 a1:2 0.0630652
4 a1:3 0.0630652
5 a1:4 0.0630652
6 a1:5 0.0630652
7 a1:6 0.0630652
8 a1:7 0.0630652
9 a1:8 0.0630652
10 a1:9 0.0630652
11 ra1:A 0.0315326
12 da1:Y dv:Y 0.145708
13 a1:1 v:1 0.291416
14 a1:2 v:2 0.291416
15 a1:3 v:3 0.291416
16 a1:4 v:4 0.291416
17 a1:5 v:5 0.291416
18 a1:6 v:6 0.291416
19 a1:7 v:7 0.291416
20 a1:8 v:8 0.291416
21 a1:9 v:9 0.291416
22 ra1:A rv:A 0.145708
*RES
1 da1:Y a1:1 0.161809
2 a1:1 a1:2 0.161809
3 a1:2 a1:3 0.161809
4 a1:3 a1:4 0.161809
5 a1:4 a1:5 0.161809
6 a1:5 a1:6 0.161809
7 a1:6 a1:7 0.161809
8 a1:7 a1:8 0.161809
9 a1:8 a1:9 0.161809
10 a1:9 ra1:A 0.161809
*END

*D_NET a2 3.54481
*CONN
*I da2:Y O *D XOR2xp5_ASAP7_75t_R
*I ra2:A I *D INVx1_ASAP7_75t_R
*CAP
1 da2:Y 0.0315326
2 a2:1 0.0630652
3 a2:2 0.0630652
4 a2:3 0.0630652
5 a2:4 0.0630652
6 a2:5 0.0630652
7 a2:6 0.0630652
8 a2:7 0.0630652
9 a2:8 0.0630652
10 a2:9 0.0630652
11 ra2:A 0.0315326
12 da2:Y dv:Y 0.145708
13 a2:1 v:1 0.291416
14 a2:2 v:2 0.291416
15 a2:3 v:3 0.291416
16 a2:4 v:4 0.291416
17 a2:5 v:5 0.291416
18 a2:6 v:6 0.291416
19 a2:7 v:7 0.291416
20 a2:8 v:8 0.291416
21 a2:9 v:9 0.291416
22 ra2:A rv:A 0.145708
*RES
1 da2:Y a2:1 0.161809
2 a2:1 a2:2 0.161809
3 a2:2 a2:3 0.161809
4 a2:3 a2:4 0.161809
5 a2:4 a2:5 0.161809
6 a2:5 a2:6 0.161809
7 a2:6 a2:7 0.161809
8 a2:7 a2:8 0.161809
9 a2:8 a2:9 0.161809
10 a2:9 ra2:A 0.161809
*END
