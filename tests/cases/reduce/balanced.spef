*SPEF "IEEE 1481-1998"
*DESIGN "balanced"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "make_trees.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 77.5

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l2:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l3:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l4:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l5:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l6:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l7:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l8:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l9:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l10:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l11:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l12:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l13:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l14:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l15:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l16:A I *L 4.642 *D sky130_fd_sc_hd__inv_2

*CAP
1 n1:1 2.5
2 n1:2 2.5
3 n1:3 2.5
4 n1:4 2.5
5 n1:5 2.5
6 n1:6 2.5
7 n1:7 2.5
8 n1:8 2.5
9 n1:9 2.5
10 n1:10 2.5
11 n1:11 2.5
12 n1:12 2.5
13 n1:13 2.5
14 n1:14 2.5
15 n1:15 2.5
16 l1:A 2.5
17 l2:A 2.5
18 l3:A 2.5
19 l4:A 2.5
20 l5:A 2.5
21 l6:A 2.5
22 l7:A 2.5
23 l8:A 2.5
24 l9:A 2.5
25 l10:A 2.5
26 l11:A 2.5
27 l12:A 2.5
28 l13:A 2.5
29 l14:A 2.5
30 l15:A 2.5
31 l16:A 2.5

*RES
1 drv:X n1:1 40
2 n1:1 n1:2 40
3 n1:1 n1:3 40
4 n1:2 n1:4 40
5 n1:2 n1:5 40
6 n1:3 n1:6 40
7 n1:3 n1:7 40
8 n1:4 n1:8 40
9 n1:4 n1:9 40
10 n1:5 n1:10 40
11 n1:5 n1:11 40
12 n1:6 n1:12 40
13 n1:6 n1:13 40
14 n1:7 n1:14 40
15 n1:7 n1:15 40
16 n1:8 l1:A 40
17 n1:8 l2:A 40
18 n1:9 l3:A 40
19 n1:9 l4:A 40
20 n1:10 l5:A 40
21 n1:10 l6:A 40
22 n1:11 l7:A 40
23 n1:11 l8:A 40
24 n1:12 l9:A 40
25 n1:12 l10:A 40
26 n1:13 l11:A 40
27 n1:13 l12:A 40
28 n1:14 l13:A 40
29 n1:14 l14:A 40
30 n1:15 l15:A 40
31 n1:15 l16:A 40
*END
