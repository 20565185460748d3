*SPEF "IEEE 1481-1998"
*DESIGN "two_loads"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "make_two_loads.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 109.146

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *D sky130_fd_sc_hd__inv_2
*I l2:A I *D sky130_fd_sc_hd__inv_2

*CAP
1 drv:X 2.72865
2 l1:A 5.4573
3 n1:2 5.4573
4 n1:3 5.4573
5 n1:4 5.4573
6 n1:5 5.4573
7 n1:6 5.4573
8 n1:7 5.4573
9 n1:8 5.4573
10 n1:9 5.4573
11 n1:10 5.4573
12 n1:11 5.4573
13 n1:12 5.4573
14 n1:13 5.4573
15 n1:14 5.4573
16 n1:15 5.4573
17 n1:16 5.4573
18 n1:17 5.4573
19 n1:18 5.4573
20 n1:19 5.4573
21 l2:A 2.72865

*RES
1 drv:X l1:A 11.1079
2 l1:A n1:2 11.1079
3 n1:2 n1:3 11.1079
4 n1:3 n1:4 11.1079
5 n1:4 n1:5 11.1079
6 n1:5 n1:6 11.1079
7 n1:6 n1:7 11.1079
8 n1:7 n1:8 11.1079
9 n1:8 n1:9 11.1079
10 n1:9 n1:10 11.1079
11 n1:10 n1:11 11.1079
12 n1:11 n1:12 11.1079
13 n1:12 n1:13 11.1079
14 n1:13 n1:14 11.1079
15 n1:14 n1:15 11.1079
16 n1:15 n1:16 11.1079
17 n1:16 n1:17 11.1079
18 n1:17 n1:18 11.1079
19 n1:18 n1:19 11.1079
20 n1:19 l2:A 11.1079
*END
