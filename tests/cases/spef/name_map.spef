*SPEF "IEEE 1481-1999"
*DESIGN "top"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "test case"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 out
*3 n1
*4 drv
*5 load

*PORTS
*1 I
*2 O

*D_NET *1 0.5

*CONN
*P *1 I *C 0.0 12.5
*I *4:A I *C 1.2 12.5 *L 2.4 *D sky130_fd_sc_hd__buf_8

*CAP
1 *1 0.5

*RES
1 *1 *4:A 20
*END

*D_NET *3 7.5

*CONN
*I *4:X O *C 4.6 12.5 *D sky130_fd_sc_hd__buf_8
*I *5:A I *C 40.1 12.5 *D sky130_fd_sc_hd__inv_2
*N *3:1 *C 15.0 12.5

*CAP
1 *3:1 3
2 *3:2 3
3 *3:3 1.5

*RES
1 *4:X *3:1 100
2 *3:1 *3:2 100
3 *3:2 *3:3 100
4 *3:3 *5:A 10
*END
