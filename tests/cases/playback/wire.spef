*SPEF "IEEE 1481-1998"
*DESIGN "wire"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "otwirereduce"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 20

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I l1:A I *D sky130_fd_sc_hd__inv_2
*I l2:A I *D sky130_fd_sc_hd__nand3_1

*CAP
1 drv:X 1
2 n1:1 5
3 n1:2 5
4 n1:3 5
5 l1:A 1
6 l2:A 3

*RES
1 drv:X n1:1 20
2 n1:1 l1:A 5
3 n1:1 n1:2 80
4 n1:2 n1:3 80
5 n1:3 l2:A 20
*END
