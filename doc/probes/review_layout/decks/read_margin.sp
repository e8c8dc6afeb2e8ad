Lowest storage-node voltage that still reads 1, 100 fF and 123 fF lines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER

* read enable, 200 ns pulse with 20 ns edges
vrmre rmre 0 pwl(0 0 20n 0 40n 3.3 220n 3.3 240n 0)

.subckt readpath rbl sn rmre
xsel rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrd x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.44 pd=3.58 as=0.44 ps=3.58
.ends

* lines loaded with 100 fF
vsn_l100_0 sn_l100_0 0 0.70
xr_l100_0 rbl_l100_0 sn_l100_0 rmre readpath
c_l100_0 rbl_l100_0 0 100f
vsn_l100_1 sn_l100_1 0 0.75
xr_l100_1 rbl_l100_1 sn_l100_1 rmre readpath
c_l100_1 rbl_l100_1 0 100f
vsn_l100_2 sn_l100_2 0 0.80
xr_l100_2 rbl_l100_2 sn_l100_2 rmre readpath
c_l100_2 rbl_l100_2 0 100f
vsn_l100_3 sn_l100_3 0 0.85
xr_l100_3 rbl_l100_3 sn_l100_3 rmre readpath
c_l100_3 rbl_l100_3 0 100f
vsn_l100_4 sn_l100_4 0 0.90
xr_l100_4 rbl_l100_4 sn_l100_4 rmre readpath
c_l100_4 rbl_l100_4 0 100f
vsn_l100_5 sn_l100_5 0 0.95
xr_l100_5 rbl_l100_5 sn_l100_5 rmre readpath
c_l100_5 rbl_l100_5 0 100f
vsn_l100_6 sn_l100_6 0 1.00
xr_l100_6 rbl_l100_6 sn_l100_6 rmre readpath
c_l100_6 rbl_l100_6 0 100f
vsn_l100_7 sn_l100_7 0 1.05
xr_l100_7 rbl_l100_7 sn_l100_7 rmre readpath
c_l100_7 rbl_l100_7 0 100f
vsn_l100_8 sn_l100_8 0 1.10
xr_l100_8 rbl_l100_8 sn_l100_8 rmre readpath
c_l100_8 rbl_l100_8 0 100f
vsn_l100_9 sn_l100_9 0 1.15
xr_l100_9 rbl_l100_9 sn_l100_9 rmre readpath
c_l100_9 rbl_l100_9 0 100f
vsn_l100_10 sn_l100_10 0 1.20
xr_l100_10 rbl_l100_10 sn_l100_10 rmre readpath
c_l100_10 rbl_l100_10 0 100f
vsn_l100_11 sn_l100_11 0 1.25
xr_l100_11 rbl_l100_11 sn_l100_11 rmre readpath
c_l100_11 rbl_l100_11 0 100f
vsn_l100_12 sn_l100_12 0 1.30
xr_l100_12 rbl_l100_12 sn_l100_12 rmre readpath
c_l100_12 rbl_l100_12 0 100f
vsn_l100_13 sn_l100_13 0 1.35
xr_l100_13 rbl_l100_13 sn_l100_13 rmre readpath
c_l100_13 rbl_l100_13 0 100f
vsn_l100_14 sn_l100_14 0 1.40
xr_l100_14 rbl_l100_14 sn_l100_14 rmre readpath
c_l100_14 rbl_l100_14 0 100f
vsn_l100_15 sn_l100_15 0 1.45
xr_l100_15 rbl_l100_15 sn_l100_15 rmre readpath
c_l100_15 rbl_l100_15 0 100f

* lines loaded with 123 fF
vsn_l123_0 sn_l123_0 0 0.70
xr_l123_0 rbl_l123_0 sn_l123_0 rmre readpath
c_l123_0 rbl_l123_0 0 123f
vsn_l123_1 sn_l123_1 0 0.75
xr_l123_1 rbl_l123_1 sn_l123_1 rmre readpath
c_l123_1 rbl_l123_1 0 123f
vsn_l123_2 sn_l123_2 0 0.80
xr_l123_2 rbl_l123_2 sn_l123_2 rmre readpath
c_l123_2 rbl_l123_2 0 123f
vsn_l123_3 sn_l123_3 0 0.85
xr_l123_3 rbl_l123_3 sn_l123_3 rmre readpath
c_l123_3 rbl_l123_3 0 123f
vsn_l123_4 sn_l123_4 0 0.90
xr_l123_4 rbl_l123_4 sn_l123_4 rmre readpath
c_l123_4 rbl_l123_4 0 123f
vsn_l123_5 sn_l123_5 0 0.95
xr_l123_5 rbl_l123_5 sn_l123_5 rmre readpath
c_l123_5 rbl_l123_5 0 123f
vsn_l123_6 sn_l123_6 0 1.00
xr_l123_6 rbl_l123_6 sn_l123_6 rmre readpath
c_l123_6 rbl_l123_6 0 123f
vsn_l123_7 sn_l123_7 0 1.05
xr_l123_7 rbl_l123_7 sn_l123_7 rmre readpath
c_l123_7 rbl_l123_7 0 123f
vsn_l123_8 sn_l123_8 0 1.10
xr_l123_8 rbl_l123_8 sn_l123_8 rmre readpath
c_l123_8 rbl_l123_8 0 123f
vsn_l123_9 sn_l123_9 0 1.15
xr_l123_9 rbl_l123_9 sn_l123_9 rmre readpath
c_l123_9 rbl_l123_9 0 123f
vsn_l123_10 sn_l123_10 0 1.20
xr_l123_10 rbl_l123_10 sn_l123_10 rmre readpath
c_l123_10 rbl_l123_10 0 123f
vsn_l123_11 sn_l123_11 0 1.25
xr_l123_11 rbl_l123_11 sn_l123_11 rmre readpath
c_l123_11 rbl_l123_11 0 123f
vsn_l123_12 sn_l123_12 0 1.30
xr_l123_12 rbl_l123_12 sn_l123_12 rmre readpath
c_l123_12 rbl_l123_12 0 123f
vsn_l123_13 sn_l123_13 0 1.35
xr_l123_13 rbl_l123_13 sn_l123_13 rmre readpath
c_l123_13 rbl_l123_13 0 123f
vsn_l123_14 sn_l123_14 0 1.40
xr_l123_14 rbl_l123_14 sn_l123_14 rmre readpath
c_l123_14 rbl_l123_14 0 123f
vsn_l123_15 sn_l123_15 0 1.45
xr_l123_15 rbl_l123_15 sn_l123_15 rmre readpath
c_l123_15 rbl_l123_15 0 123f

.ic v(rbl_l100_0)=3.3 v(rbl_l100_1)=3.3 v(rbl_l100_2)=3.3 v(rbl_l100_3)=3.3 v(rbl_l100_4)=3.3 v(rbl_l100_5)=3.3 v(rbl_l100_6)=3.3 v(rbl_l100_7)=3.3 v(rbl_l100_8)=3.3 v(rbl_l100_9)=3.3 v(rbl_l100_10)=3.3 v(rbl_l100_11)=3.3 v(rbl_l100_12)=3.3 v(rbl_l100_13)=3.3 v(rbl_l100_14)=3.3 v(rbl_l100_15)=3.3 v(rbl_l123_0)=3.3 v(rbl_l123_1)=3.3 v(rbl_l123_2)=3.3 v(rbl_l123_3)=3.3 v(rbl_l123_4)=3.3 v(rbl_l123_5)=3.3 v(rbl_l123_6)=3.3 v(rbl_l123_7)=3.3 v(rbl_l123_8)=3.3 v(rbl_l123_9)=3.3 v(rbl_l123_10)=3.3 v(rbl_l123_11)=3.3 v(rbl_l123_12)=3.3 v(rbl_l123_13)=3.3 v(rbl_l123_14)=3.3 v(rbl_l123_15)=3.3
.tran 1n 240n 0 1n
.control
run
meas tran v_l100_0 find v(rbl_l100_0) at=220n
meas tran v_l100_1 find v(rbl_l100_1) at=220n
meas tran v_l100_2 find v(rbl_l100_2) at=220n
meas tran v_l100_3 find v(rbl_l100_3) at=220n
meas tran v_l100_4 find v(rbl_l100_4) at=220n
meas tran v_l100_5 find v(rbl_l100_5) at=220n
meas tran v_l100_6 find v(rbl_l100_6) at=220n
meas tran v_l100_7 find v(rbl_l100_7) at=220n
meas tran v_l100_8 find v(rbl_l100_8) at=220n
meas tran v_l100_9 find v(rbl_l100_9) at=220n
meas tran v_l100_10 find v(rbl_l100_10) at=220n
meas tran v_l100_11 find v(rbl_l100_11) at=220n
meas tran v_l100_12 find v(rbl_l100_12) at=220n
meas tran v_l100_13 find v(rbl_l100_13) at=220n
meas tran v_l100_14 find v(rbl_l100_14) at=220n
meas tran v_l100_15 find v(rbl_l100_15) at=220n
meas tran v_l123_0 find v(rbl_l123_0) at=220n
meas tran v_l123_1 find v(rbl_l123_1) at=220n
meas tran v_l123_2 find v(rbl_l123_2) at=220n
meas tran v_l123_3 find v(rbl_l123_3) at=220n
meas tran v_l123_4 find v(rbl_l123_4) at=220n
meas tran v_l123_5 find v(rbl_l123_5) at=220n
meas tran v_l123_6 find v(rbl_l123_6) at=220n
meas tran v_l123_7 find v(rbl_l123_7) at=220n
meas tran v_l123_8 find v(rbl_l123_8) at=220n
meas tran v_l123_9 find v(rbl_l123_9) at=220n
meas tran v_l123_10 find v(rbl_l123_10) at=220n
meas tran v_l123_11 find v(rbl_l123_11) at=220n
meas tran v_l123_12 find v(rbl_l123_12) at=220n
meas tran v_l123_13 find v(rbl_l123_13) at=220n
meas tran v_l123_14 find v(rbl_l123_14) at=220n
meas tran v_l123_15 find v(rbl_l123_15) at=220n
.endc
.end
