*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.0045

*CONN
*I drv:X O *D sky130_fd_sc_hd__buf_8
*I load:A I *L 0.004276 *D sky130_fd_sc_hd__inv_2

*CAP
1 n1:1 0.002
2 load:A 0.0025

*RES
1 drv:X n1:1 0.05
2 n1:1 load:A 0.125
*END
