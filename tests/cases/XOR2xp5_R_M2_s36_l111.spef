// Written by `islet nets`; do not edit
// net XOR2xp5_R_M2_s36_l111, role holdout: XOR2xp5_ASAP7_75t_R drives 111 um of M2 at 0.036 um spacing into INVx1_ASAP7_75t_R
// victim v between aggressors a1 and a2, 10 pi sections each, coupling between matching nodes
// generator: seed 20261220, holdout lengths drawn from 20 to 160 um
// M2 per um: R 0.0462311 kohm, C 0.114752 fF = 2 x Cc 0.0458253 + Cg 0.0231016, C1 0.798683 (rcx_patterns.rules line 405 times 0.954922, the C of setRC.tcl line 4 over the rules' total at minimum spacing)
// length limit 152.309 um: 2 x 23.04 fF shipped table load less the receiver pin 0.683716 fF, over Cg + 2 x 3 x Cc
*SPEF "IEEE 1481-1998"
*DESIGN "XOR2xp5_R_M2_s36_l111"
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

*D_NET v 12.7375
*CONN
*I dv:Y O *D XOR2xp5_ASAP7_75t_R
*I rv:A I *D INVx1_ASAP7_75t_R
*CAP
1 dv:Y 0.128214
2 v:1 0.256428
3 v:2 0.256428
4 v:3 0.256428
5 v:4 0.256428
6 v:5 0.256428
7 v:6 0.256428
8 v:7 0.256428
9 v:8 0.256428
10 v:9 0.256428
11 rv:A 0.128214
12 dv:Y da1:Y 0.25433
13 dv:Y da2:Y 0.25433
14 v:1 a1:1 0.508661
15 v:1 a2:1 0.508661
16 v:2 a1:2 0.508661
17 v:2 a2:2 0.508661
18 v:3 a1:3 0.508661
19 v:3 a2:3 0.508661
20 v:4 a1:4 0.508661
21 v:4 a2:4 0.508661
22 v:5 a1:5 0.508661
23 v:5 a2:5 0.508661
24 v:6 a1:6 0.508661
25 v:6 a2:6 0.508661
26 v:7 a1:7 0.508661
27 v:7 a2:7 0.508661
28 v:8 a1:8 0.508661
29 v:8 a2:8 0.508661
30 v:9 a1:9 0.508661
31 v:9 a2:9 0.508661
32 rv:A ra1:A 0.25433
33 rv:A ra2:A 0.25433
*RES
1 dv:Y v:1 0.513165
2 v:1 v:2 0.513165
3 v:2 v:3 0.513165
4 v:3 v:4 0.513165
5 v:4 v:5 0.513165
6 v:5 v:6 0.513165
7 v:6 v:7 0.513165
8 v:7 v:8 0.513165
9 v:8 v:9 0.513165
10 v:9 rv:A 0.513165
*END

*D_NET a1 7.65089
*CONN
*I da1:Y O *D XOR2xp5_ASAP7_75t_R
*I ra1:A I *D INVx1_ASAP7_75t_R
*CAP
1 da1:Y 0.128214
2 a1:1 0.256428
3 a1:2 0.256428
4 a1:3 0.256428
5 a1:4 0.256428
6 a1:5 0.256428
7 a1:6 0.256428
8 a1:7 0.256428
9 a1:8 0.256428
10 a1:9 0.256428
11 ra1:A 0.128214
12 da1:Y dv:Y 0.25433
13 a1:1 v:1 0.508661
14 a1:2 v:2 0.508661
15 a1:3 v:3 0.508661
16 a1:4 v:4 0.508661
17 a1:5 v:5 0.508661
18 a1:6 v:6 0.508661
19 a1:7 v:7 0.508661
20 a1:8 v:8 0.508661
21 a1:9 v:9 0.508661
22 ra1:A rv:A 0.25433
*RES
1 da1:Y a1:1 0.513165
2 a1:1 a1:2 0.513165
3 a1:2 a1:3 0.513165
4 a1:3 a1:4 0.513165
5 a1:4 a1:5 0.513165
6 a1:5 a1:6 0.513165
7 a1:6 a1:7 0.513165
8 a1:7 a1:8 0.513165
9 a1:8 a1:9 0.513165
10 a1:9 ra1:A 0.513165
*END

*D_NET a2 7.65089
*CONN
*I da2:Y O *D XOR2xp5_ASAP7_75t_R
*I ra2:A I *D INVx1_ASAP7_75t_R
*CAP
1 da2:Y 0.128214
2 a2:1 0.256428
3 a2:2 0.256428
4 a2:3 0.256428
5 a2:4 0.256428
6 a2:5 0.256428
7 a2:6 0.256428
8 a2:7 0.256428
9 a2:8 0.256428
10 a2:9 0.256428
11 ra2:A 0.128214
12 da2:Y dv:Y 0.25433
13 a2:1 v:1 0.508661
14 a2:2 v:2 0.508661
15 a2:3 v:3 0.508661
16 a2:4 v:4 0.508661
17 a2:5 v:5 0.508661
18 a2:6 v:6 0.508661
19 a2:7 v:7 0.508661
20 a2:8 v:8 0.508661
21 a2:9 v:9 0.508661
22 ra2:A rv:A 0.25433
*RES
1 da2:Y a2:1 0.513165
2 a2:1 a2:2 0.513165
3 a2:2 a2:3 0.513165
4 a2:3 a2:4 0.513165
5 a2:4 a2:5 0.513165
6 a2:5 a2:6 0.513165
7 a2:6 a2:7 0.513165
8 a2:7 a2:8 0.513165
9 a2:8 a2:9 0.513165
10 a2:9 ra2:A 0.513165
*END
