*SPEF "IEEE 1481-1998"
*DESIGN "uneven"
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

*D_NET n1 131.7

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l2:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l3:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l4:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l5:A I *L 4.642 *D sky130_fd_sc_hd__inv_2

*CAP
1 n1:1 4.6
2 n1:2 4.2
3 n1:3 3.8
4 n1:4 3.4
5 n1:5 4.4
6 n1:6 4
7 n1:7 3.6
8 n1:8 3.2
9 l1:A 0.9
10 n1:9 4.2
11 n1:10 3.8
12 n1:11 3.4
13 n1:12 3
14 n1:13 4
15 n1:14 3.6
16 n1:15 3.2
17 n1:16 2.8
18 n1:17 3.8
19 n1:18 1.4
20 l2:A 1.1
21 n1:19 3.4
22 n1:20 3
23 n1:21 2.6
24 n1:22 3.6
25 n1:23 3.2
26 n1:24 2.8
27 n1:25 2.4
28 n1:26 3.4
29 n1:27 3
30 l3:A 0.7
31 n1:28 2.6
32 n1:29 2.2
33 n1:30 3.2
34 n1:31 2.8
35 n1:32 2.4
36 n1:33 2
37 n1:34 3
38 n1:35 1.6
39 n1:36 0.8
40 l4:A 1.2
41 n1:37 2.6
42 n1:38 2.2
43 n1:39 1.8
44 n1:40 2.8
45 n1:41 2.4
46 n1:42 2
47 l5:A 1.6

*RES
1 drv:X n1:1 31.1
2 n1:1 n1:2 44.2
3 n1:2 n1:3 27.3
4 n1:3 n1:4 40.4
5 n1:4 n1:5 23.5
6 n1:5 n1:6 36.6
7 n1:6 n1:7 49.7
8 n1:7 n1:8 32.8
9 n1:8 l1:A 22
10 n1:8 n1:9 45.9
11 n1:9 n1:10 29
12 n1:10 n1:11 42.1
13 n1:11 n1:12 55.2
14 n1:12 n1:13 38.3
15 n1:13 n1:14 51.4
16 n1:14 n1:15 34.5
17 n1:15 n1:16 47.6
18 n1:16 n1:17 60.7
19 n1:17 n1:18 35
20 n1:18 l2:A 28
21 n1:17 n1:19 43.8
22 n1:19 n1:20 56.9
23 n1:20 n1:21 40
24 n1:21 n1:22 53.1
25 n1:22 n1:23 66.2
26 n1:23 n1:24 49.3
27 n1:24 n1:25 62.4
28 n1:25 n1:26 45.5
29 n1:26 n1:27 58.6
30 n1:27 l3:A 18
31 n1:27 n1:28 71.7
32 n1:28 n1:29 54.8
33 n1:29 n1:30 67.9
34 n1:30 n1:31 51
35 n1:31 n1:32 64.1
36 n1:32 n1:33 77.2
37 n1:33 n1:34 60.3
38 n1:34 n1:35 41
39 n1:35 n1:36 24
40 n1:36 l4:A 30
41 n1:34 n1:37 73.4
42 n1:37 n1:38 56.5
43 n1:38 n1:39 69.6
44 n1:39 n1:40 82.7
45 n1:40 n1:41 65.8
46 n1:41 n1:42 78.9
47 n1:42 l5:A 62
*END
