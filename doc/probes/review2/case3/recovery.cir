* Comparator and fire latch recovery through reset

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp TEMP

Vvdd vdd 0 3.3
Vvss vss 0 0
Vvref vref 0 1.3

* bias the tail and sink from a 50 nA reference
Ibias vdd vbn 50n
Xbias vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98

* reset low for 2 us between 200 ns edges, RST the exact complement
Vrst_b rst_b 0 pwl(0 3.3 0.1u 3.3 0.3u 0 2.3u 0 2.5u 3.3)
Vrst rst 0 pwl(0 0 0.1u 0 0.3u 3.3 2.3u 3.3 2.5u 0)

Xfront pd rst_b rst vdd vss pd_front
Xcomp pd vref vbn comp vdd vss comparator sinkw=SINKW
Xlatch comp rst fired wwl vdd vss fire_latch

* start from a fired frame
.ic v(pd)=0 v(comp)=3.3 v(fired)=3.3 v(xlatch.fired_b)=0 v(wwl)=0

.tran 1n 10u 0 5n
.meas tran pd_at_rise find v(pd) at=2.3u
.meas tran comp_low_at when v(comp)=1.65 fall=1
.meas tran comp_after_rise_us param='(comp_low_at-2.3u)*1e6'
.meas tran comp_at_rise find v(comp) at=2.3u
.meas tran comp_at_rst_mid find v(comp) at=2.4u
.meas tran fired_at_3us find v(fired) at=3u
.meas tran fired_at_10us find v(fired) at=10u
.meas tran wwl_at_10us find v(wwl) at=10u
.control
save all @m.xcomp.xsink.msky130_fd_pr__nfet_g5v0d10v5[id]
run
meas tran sink_fired find @m.xcomp.xsink.msky130_fd_pr__nfet_g5v0d10v5[id] at=50n
meas tran sink_settled find @m.xcomp.xsink.msky130_fd_pr__nfet_g5v0d10v5[id] at=10u
wrdata waves v(pd) v(comp) v(fired) v(rst_b) v(xcomp.out1)
echo "recovery run done"
quit
.endc
.end
