*SPEF "IEEE 1481-1998"
*DESIGN "small_large"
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

*D_NET n1 317.4

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l2:A I *L 4.642 *D sky130_fd_sc_hd__inv_2
*I l3:A I *L 4.642 *D sky130_fd_sc_hd__inv_2

*CAP
1 n1:1 2.4
2 n1:2 2.4
3 n1:3 2.4
4 l1:A 0.2
5 n1:4 30
6 n1:5 30
7 n1:6 30
8 n1:7 30
9 n1:8 30
10 n1:9 30
11 n1:10 30
12 n1:11 30
13 n1:12 30
14 l2:A 30
15 n1:13 2.5
16 n1:14 2.5
17 n1:15 2.5
18 l3:A 2.5

*RES
1 drv:X n1:1 36
2 n1:1 n1:2 36
3 n1:2 n1:3 36
4 n1:3 l1:A 3.5
5 n1:3 n1:4 250
6 n1:4 n1:5 250
7 n1:5 n1:6 250
8 n1:6 n1:7 250
9 n1:7 n1:8 250
10 n1:8 n1:9 250
11 n1:9 n1:10 250
12 n1:10 n1:11 250
13 n1:11 n1:12 250
14 n1:12 l2:A 250
15 n1:3 n1:13 40
16 n1:13 n1:14 40
17 n1:14 n1:15 40
18 n1:15 l3:A 40
*END
