// Written by `islet nets`; do not edit
// net INVx1_SL_M2_s18_l40, role tuning: INVx1_ASAP7_75t_SL drives 40 um of M2 at 0.018 um spacing into INVx1_ASAP7_75t_SL
// victim v between aggressors a1 and a2, 10 pi sections each, coupling between matching nodes
// generator: seed 20261220, holdout lengths drawn from 20 to 160 um
// M2 per um: R 0.0462311 kohm, C 0.184542 fF = 2 x Cc 0.0832617 + Cg 0.0180186, C1 0.90236 (rcx_patterns.rules line 404 times 0.954922, the C of setRC.tcl line 4 over the rules' total at minimum spacing)
// length limit 176.624 um: 2 x 46.08 fF shipped table load less the receiver pin 0.741369 fF, over Cg + 2 x 3 x Cc
*SPEF "IEEE 1481-1998"
*DESIGN "INVx1_SL_M2_s18_l40"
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

*D_NET v 7.38168
*CONN
*I dv:Y O *D INVx1_ASAP7_75t_SL
*I rv:A I *D INVx1_ASAP7_75t_SL
*CAP
1 dv:Y 0.0360372
2 v:1 0.0720745
3 v:2 0.0720745
4 v:3 0.0720745
5 v:4 0.0720745
6 v:5 0.0720745
7 v:6 0.0720745
8 v:7 0.0720745
9 v:8 0.0720745
10 v:9 0.0720745
11 rv:A 0.0360372
12 dv:Y da1:Y 0.166523
13 dv:Y da2:Y 0.166523
14 v:1 a1:1 0.333047
15 v:1 a2:1 0.333047
16 v:2 a1:2 0.333047
17 v:2 a2:2 0.333047
18 v:3 a1:3 0.333047
19 v:3 a2:3 0.333047
20 v:4 a1:4 0.333047
21 v:4 a2:4 0.333047
22 v:5 a1:5 0.333047
23 v:5 a2:5 0.333047
24 v:6 a1:6 0.333047
25 v:6 a2:6 0.333047
26 v:7 a1:7 0.333047
27 v:7 a2:7 0.333047
28 v:8 a1:8 0.333047
29 v:8 a2:8 0.333047
30 v:9 a1:9 0.333047
31 v:9 a2:9 0.333047
32 rv:A ra1:A 0.166523
33 rv:A ra2:A 0.166523
*RES
1 dv:Y v:1 0.184924
2 v:1 v:2 0.184924
3 v:2 v:3 0.184924
4 v:3 v:4 0.184924
5 v:4 v:5 0.184924
6 v:5 v:6 0.184924
7 v:6 v:7 0.184924
8 v:7 v:8 0.184924
9 v:8 v:9 0.184924
10 v:9 rv:A 0.184924
*END

*D_NET a1 4.05121
*CONN
*I da1:Y O *D INVx1_ASAP7_75t_SL
*I ra1:A I *D INVx1_ASAP7_75t_SL
*CAP
1 da1:Y 0.0360372
2 a1:1 0.0720745
3 a1:2 0.0720745
4 a1:3 0.0720745
5 a1:4 0.0720745
6 a1:5 0.0720745
7 a1:6 0.0720745
8 a1:7 0.0720745
9 a1:8 0.0720745
10 a1:9 0.0720745
11 ra1:A 0.0360372
12 da1:Y dv:Y 0.166523
13 a1:1 v:1 0.333047
14 a1:2 v:2 0.333047
15 a1:3 v:3 0.333047
16 a1:4 v:4 0.333047
17 a1:5 v:5 0.333047
18 a1:6 v:6 0.333047
19 a1:7 v:7 0.333047
20 a1:8 v:8 0.333047
21 a1:9 v:9 0.333047
22 ra1:A rv:A 0.166523
*RES
1 da1:Y a1:1 0.184924
2 a1:1 a1:2 0.184924
3 a1:2 a1:3 0.184924
4 a1:3 a1:4 0.184924
5 a1:4 a1:5 0.184924
6 a1:5 a1:6 0.184924
7 a1:6 a1:7 0.184924
8 a1:7 a1:8 0.184924
9 a1:8 a1:9 0.184924
10 a1:9 ra1:A 0.184924
*END

*D_NET a2 4.05121
*CONN
*I da2:Y O *D INVx1_ASAP7_75t_SL
*I ra2:A I *D INVx1_ASAP7_75t_SL
*CAP
1 da2:Y 0.0360372
2 a2:1 0.0720745
3 a2:2 0.0720745
4 a2:3 0.0720745
5 a2:4 0.0720745
6 a2:5 0.0720745
7 a2:6 0.0720745
8 a2:7 0.0720745
9 a2:8 0.0720745
10 a2:9 0.0720745
11 ra2:A 0.0360372
12 da2:Y dv:Y 0.166523
13 a2:1 v:1 0.333047
14 a2:2 v:2 0.333047
15 a2:3 v:3 0.333047
16 a2:4 v:4 0.333047
17 a2:5 v:5 0.333047
18 a2:6 v:6 0.333047
19 a2:7 v:7 0.333047
20 a2:8 v:8 0.333047
21 a2:9 v:9 0.333047
22 ra2:A rv:A 0.166523
*RES
1 da2:Y a2:1 0.184924
2 a2:1 a2:2 0.184924
3 a2:2 a2:3 0.184924
4 a2:3 a2:4 0.184924
5 a2:4 a2:5 0.184924
6 a2:5 a2:6 0.184924
7 a2:6 a2:7 0.184924
8 a2:7 a2:8 0.184924
9 a2:8 a2:9 0.184924
10 a2:9 ra2:A 0.184924
*END
