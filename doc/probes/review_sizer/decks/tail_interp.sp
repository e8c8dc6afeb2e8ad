* tail at 0.72 against table lengths, and the tenfold fault at 7.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
Vdd vdd 0 3.3
Iref vdd vbn 50n
Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
Vd d 0 0.6
Va d a 0
Vb d b 0
Vc d c 0
Ve d e 0
Xa a vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=0.5
Xb b vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=0.72
Xc c vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=1
Xe e vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=7.2
.control
foreach tk -40 27 85
 option temp=$tk
 foreach vd 0.6 1.65 2.0
  alter Vd dc=$vd
  op
  let ia=i(Va)*1e9
  let ib=i(Vb)*1e9
  let ic=i(Vc)*1e9
  let ie=i(Ve)*1e9
  let lin = ia + (ic-ia)*(0.72-0.5)/0.5
  let lg = exp(ln(ia) + (ln(ic)-ln(ia))*(ln(0.72/0.5)/ln(2)))
  let ratio = ib/ie
  echo "RESULT CORNER T=$tk vds=$vd L0.5=$&ia L0.72=$&ib L1=$&ic lininterp=$&lin loginterp=$&lg L7.2=$&ie ratio=$&ratio"
 end
end
.endc
.end
