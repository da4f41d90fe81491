// Written by `islet nets`; do not edit
// net INVx1_SL_M2_s36_l99, role holdout: INVx1_ASAP7_75t_SL drives 99 um of M2 at 0.036 um spacing into INVx1_ASAP7_75t_SL
// victim v between aggressors a1 and a2, 10 pi sections each, coupling between matching nodes
// generator: seed 20261220, holdout lengths drawn from 20 to 160 um
// M2 per um: R 0.0462311 kohm, C 0.114752 fF = 2 x Cc 0.0458253 + Cg 0.0231016, C1 0.798683 (rcx_patterns.rules line 405 times 0.954922, the C of setRC.tcl line 4 over the rules' total at minimum spacing)
// length limit 306.719 um: 2 x 46.08 fF shipped table load less the receiver pin 0.741369 fF, over Cg + 2 x 3 x Cc
*SPEF "IEEE 1481-1998"
*DESIGN "INVx1_SL_M2_s36_l99"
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

*D_NET v 11.3605
*CONN
*I dv:Y O *D INVx1_ASAP7_75t_SL
*I rv:A I *D INVx1_ASAP7_75t_SL
*CAP
1 dv:Y 0.114353
2 v:1 0.228706
3 v:2 0.228706
4 v:3 0.228706
5 v:4 0.228706
6 v:5 0.228706
7 v:6 0.228706
8 v:7 0.228706
9 v:8 0.228706
10 v:9 0.228706
11 rv:A 0.114353
12 dv:Y da1:Y 0.226835
13 dv:Y da2:Y 0.226835
14 v:1 a1:1 0.45367
15 v:1 a2:1 0.45367
16 v:2 a1:2 0.45367
17 v:2 a2:2 0.45367
18 v:3 a1:3 0.45367
19 v:3 a2:3 0.45367
20 v:4 a1:4 0.45367
21 v:4 a2:4 0.45367
22 v:5 a1:5 0.45367
23 v:5 a2:5 0.45367
24 v:6 a1:6 0.45367
25 v:6 a2:6 0.45367
26 v:7 a1:7 0.45367
27 v:7 a2:7 0.45367
28 v:8 a1:8 0.45367
29 v:8 a2:8 0.45367
30 v:9 a1:9 0.45367
31 v:9 a2:9 0.45367
32 rv:A ra1:A 0.226835
33 rv:A ra2:A 0.226835
*RES
1 dv:Y v:1 0.457688
2 v:1 v:2 0.457688
3 v:2 v:3 0.457688
4 v:3 v:4 0.457688
5 v:4 v:5 0.457688
6 v:5 v:6 0.457688
7 v:6 v:7 0.457688
8 v:7 v:8 0.457688
9 v:8 v:9 0.457688
10 v:9 rv:A 0.457688
*END

*D_NET a1 6.82376
*CONN
*I da1:Y O *D INVx1_ASAP7_75t_SL
*I ra1:A I *D INVx1_ASAP7_75t_SL
*CAP
1 da1:Y 0.114353
2 a1:1 0.228706
3 a1:2 0.228706
4 a1:3 0.228706
5 a1:4 0.228706
6 a1:5 0.228706
7 a1:6 0.228706
8 a1:7 0.228706
9 a1:8 0.228706
10 a1:9 0.228706
11 ra1:A 0.114353
12 da1:Y dv:Y 0.226835
13 a1:1 v:1 0.45367
14 a1:2 v:2 0.45367
15 a1:3 v:3 0.45367
16 a1:4 v:4 0.45367
17 a1:5 v:5 0.45367
18 a1:6 v:6 0.45367
19 a1:7 v:7 0.45367
20 a1:8 v:8 0.45367
21 a1:9 v:9 0.45367
22 ra1:A rv:A 0.226835
*RES
1 da1:Y a1:1 0.457688
2 a1:1 a1:2 0.457688
3 a1:2 a1:3 0.457688
4 a1:3 a1:4 0.457688
5 a1:4 a1:5 0.457688
6 a1:5 a1:6 0.457688
7 a1:6 a1:7 0.457688
8 a1:7 a1:8 0.457688
9 a1:8 a1:9 0.457688
10 a1:9 ra1:A 0.457688
*END

*D_NET a2 6.82376
*CONN
*I da2:Y O *D INVx1_ASAP7_75t_SL
*I ra2:A I *D INVx1_ASAP7_75t_SL
*CAP
1 da2:Y 0.114353
2 a2:1 0.228706
3 a2:2 0.228706
4 a2:3 0.228706
5 a2:4 0.228706
6 a2:5 0.228706
7 a2:6 0.228706
8 a2:7 0.228706
9 a2:8 0.228706
10 a2:9 0.228706
11 ra2:A 0.114353
12 da2:Y dv:Y 0.226835
13 a2:1 v:1 0.45367
14 a2:2 v:2 0.45367
15 a2:3 v:3 0.45367
16 a2:4 v:4 0.45367
17 a2:5 v:5 0.45367
18 a2:6 v:6 0.45367
19 a2:7 v:7 0.45367
20 a2:8 v:8 0.45367
21 a2:9 v:9 0.45367
22 ra2:A rv:A 0.226835
*RES
1 da2:Y a2:1 0.457688
2 a2:1 a2:2 0.457688
3 a2:2 a2:3 0.457688
4 a2:3 a2:4 0.457688
5 a2:4 a2:5 0.457688
6 a2:5 a2:6 0.457688
7 a2:6 a2:7 0.457688
8 a2:7 a2:8 0.457688
9 a2:8 a2:9 0.457688
10 a2:9 ra2:A 0.457688
*END
