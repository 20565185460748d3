*SPEF "IEEE 1481-1998"
*DESIGN "side_branches"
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

*D_NET n1 70.5

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l2:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l3:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l4:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l5:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l6:A I *L 4.642 *D sky130_fd_sc_hd__inv_2

*CAP
1 n1:1 2.2
2 n1:2 2.2
3 n1:3 2.2
4 l1:A 1.5
5 n1:4 2.2
6 n1:5 2.2
7 n1:6 2.2
8 n1:7 1.5
9 n1:8 1.7
10 l2:A 1.9
11 n1:9 2.2
12 n1:10 2.2
13 n1:11 2.2
14 n1:12 2.2
15 n1:13 1.5
16 n1:14 1.7
17 n1:15 1.9
18 n1:16 2.1
19 l3:A 2.3
20 n1:17 2.2
21 n1:18 2.2
22 n1:19 2.2
23 n1:20 1.5
24 l4:A 1.7
25 n1:21 2.2
26 n1:22 2.2
27 n1:23 2.2
28 n1:24 2.2
29 n1:25 1.5
30 n1:26 1.7
31 n1:27 1.9
32 l5:A 2.1
33 n1:28 2.2
34 n1:29 2.2
35 l6:A 2.2

*RES
1 drv:X n1:1 32
2 n1:1 n1:2 32
3 n1:2 n1:3 32
4 n1:3 l1:A 48
5 n1:3 n1:4 32
6 n1:4 n1:5 32
7 n1:5 n1:6 32
8 n1:6 n1:7 48
9 n1:7 n1:8 52
10 n1:8 l2:A 56
11 n1:6 n1:9 32
12 n1:9 n1:10 32
13 n1:10 n1:11 32
14 n1:11 n1:12 32
15 n1:12 n1:13 48
16 n1:13 n1:14 52
17 n1:14 n1:15 56
18 n1:15 n1:16 60
19 n1:16 l3:A 64
20 n1:12 n1:17 32
21 n1:17 n1:18 32
22 n1:18 n1:19 32
23 n1:19 n1:20 48
24 n1:20 l4:A 52
25 n1:19 n1:21 32
26 n1:21 n1:22 32
27 n1:22 n1:23 32
28 n1:23 n1:24 32
29 n1:24 n1:25 48
30 n1:25 n1:26 52
31 n1:26 n1:27 56
32 n1:27 l5:A 60
33 n1:24 n1:28 32
34 n1:28 n1:29 32
35 n1:29 l6:A 32
*END
