* write device off-current spread, ff_mm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff_mm
.option gmin=1e-18 abstol=1e-18 temp=27
Vd d 0 1.4
Vg g 0 0.0
Vr gr 0 1.0
Vm0 d d0 0
Xw0 d0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn0 d n0 0
Xr0 n0 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm1 d d1 0
Xw1 d1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn1 d n1 0
Xr1 n1 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm2 d d2 0
Xw2 d2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn2 d n2 0
Xr2 n2 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm3 d d3 0
Xw3 d3 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn3 d n3 0
Xr3 n3 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm4 d d4 0
Xw4 d4 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn4 d n4 0
Xr4 n4 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm5 d d5 0
Xw5 d5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn5 d n5 0
Xr5 n5 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm6 d d6 0
Xw6 d6 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn6 d n6 0
Xr6 n6 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm7 d d7 0
Xw7 d7 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn7 d n7 0
Xr7 n7 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm8 d d8 0
Xw8 d8 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn8 d n8 0
Xr8 n8 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm9 d d9 0
Xw9 d9 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn9 d n9 0
Xr9 n9 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm10 d d10 0
Xw10 d10 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn10 d n10 0
Xr10 n10 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm11 d d11 0
Xw11 d11 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn11 d n11 0
Xr11 n11 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm12 d d12 0
Xw12 d12 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn12 d n12 0
Xr12 n12 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm13 d d13 0
Xw13 d13 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn13 d n13 0
Xr13 n13 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm14 d d14 0
Xw14 d14 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn14 d n14 0
Xr14 n14 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm15 d d15 0
Xw15 d15 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn15 d n15 0
Xr15 n15 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm16 d d16 0
Xw16 d16 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn16 d n16 0
Xr16 n16 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm17 d d17 0
Xw17 d17 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn17 d n17 0
Xr17 n17 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm18 d d18 0
Xw18 d18 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn18 d n18 0
Xr18 n18 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm19 d d19 0
Xw19 d19 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn19 d n19 0
Xr19 n19 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm20 d d20 0
Xw20 d20 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn20 d n20 0
Xr20 n20 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm21 d d21 0
Xw21 d21 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn21 d n21 0
Xr21 n21 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm22 d d22 0
Xw22 d22 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn22 d n22 0
Xr22 n22 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm23 d d23 0
Xw23 d23 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn23 d n23 0
Xr23 n23 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm24 d d24 0
Xw24 d24 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn24 d n24 0
Xr24 n24 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm25 d d25 0
Xw25 d25 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn25 d n25 0
Xr25 n25 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm26 d d26 0
Xw26 d26 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn26 d n26 0
Xr26 n26 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm27 d d27 0
Xw27 d27 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn27 d n27 0
Xr27 n27 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm28 d d28 0
Xw28 d28 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn28 d n28 0
Xr28 n28 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm29 d d29 0
Xw29 d29 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn29 d n29 0
Xr29 n29 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm30 d d30 0
Xw30 d30 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn30 d n30 0
Xr30 n30 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm31 d d31 0
Xw31 d31 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn31 d n31 0
Xr31 n31 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm32 d d32 0
Xw32 d32 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn32 d n32 0
Xr32 n32 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm33 d d33 0
Xw33 d33 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn33 d n33 0
Xr33 n33 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm34 d d34 0
Xw34 d34 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn34 d n34 0
Xr34 n34 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm35 d d35 0
Xw35 d35 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn35 d n35 0
Xr35 n35 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm36 d d36 0
Xw36 d36 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn36 d n36 0
Xr36 n36 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm37 d d37 0
Xw37 d37 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn37 d n37 0
Xr37 n37 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm38 d d38 0
Xw38 d38 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn38 d n38 0
Xr38 n38 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm39 d d39 0
Xw39 d39 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn39 d n39 0
Xr39 n39 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm40 d d40 0
Xw40 d40 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn40 d n40 0
Xr40 n40 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm41 d d41 0
Xw41 d41 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn41 d n41 0
Xr41 n41 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm42 d d42 0
Xw42 d42 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn42 d n42 0
Xr42 n42 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm43 d d43 0
Xw43 d43 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn43 d n43 0
Xr43 n43 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm44 d d44 0
Xw44 d44 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn44 d n44 0
Xr44 n44 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm45 d d45 0
Xw45 d45 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn45 d n45 0
Xr45 n45 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm46 d d46 0
Xw46 d46 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn46 d n46 0
Xr46 n46 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm47 d d47 0
Xw47 d47 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn47 d n47 0
Xr47 n47 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm48 d d48 0
Xw48 d48 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn48 d n48 0
Xr48 n48 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm49 d d49 0
Xw49 d49 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn49 d n49 0
Xr49 n49 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm50 d d50 0
Xw50 d50 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn50 d n50 0
Xr50 n50 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm51 d d51 0
Xw51 d51 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn51 d n51 0
Xr51 n51 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm52 d d52 0
Xw52 d52 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn52 d n52 0
Xr52 n52 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm53 d d53 0
Xw53 d53 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn53 d n53 0
Xr53 n53 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm54 d d54 0
Xw54 d54 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn54 d n54 0
Xr54 n54 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm55 d d55 0
Xw55 d55 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn55 d n55 0
Xr55 n55 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm56 d d56 0
Xw56 d56 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn56 d n56 0
Xr56 n56 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm57 d d57 0
Xw57 d57 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn57 d n57 0
Xr57 n57 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm58 d d58 0
Xw58 d58 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn58 d n58 0
Xr58 n58 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vm59 d d59 0
Xw59 d59 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn59 d n59 0
Xr59 n59 gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.control
op
echo "SAMPLE ff_mm 0 ioff=$&i(Vm0) iread=$&i(Vn0)"
echo "SAMPLE ff_mm 1 ioff=$&i(Vm1) iread=$&i(Vn1)"
echo "SAMPLE ff_mm 2 ioff=$&i(Vm2) iread=$&i(Vn2)"
echo "SAMPLE ff_mm 3 ioff=$&i(Vm3) iread=$&i(Vn3)"
echo "SAMPLE ff_mm 4 ioff=$&i(Vm4) iread=$&i(Vn4)"
echo "SAMPLE ff_mm 5 ioff=$&i(Vm5) iread=$&i(Vn5)"
echo "SAMPLE ff_mm 6 ioff=$&i(Vm6) iread=$&i(Vn6)"
echo "SAMPLE ff_mm 7 ioff=$&i(Vm7) iread=$&i(Vn7)"
echo "SAMPLE ff_mm 8 ioff=$&i(Vm8) iread=$&i(Vn8)"
echo "SAMPLE ff_mm 9 ioff=$&i(Vm9) iread=$&i(Vn9)"
echo "SAMPLE ff_mm 10 ioff=$&i(Vm10) iread=$&i(Vn10)"
echo "SAMPLE ff_mm 11 ioff=$&i(Vm11) iread=$&i(Vn11)"
echo "SAMPLE ff_mm 12 ioff=$&i(Vm12) iread=$&i(Vn12)"
echo "SAMPLE ff_mm 13 ioff=$&i(Vm13) iread=$&i(Vn13)"
echo "SAMPLE ff_mm 14 ioff=$&i(Vm14) iread=$&i(Vn14)"
echo "SAMPLE ff_mm 15 ioff=$&i(Vm15) iread=$&i(Vn15)"
echo "SAMPLE ff_mm 16 ioff=$&i(Vm16) iread=$&i(Vn16)"
echo "SAMPLE ff_mm 17 ioff=$&i(Vm17) iread=$&i(Vn17)"
echo "SAMPLE ff_mm 18 ioff=$&i(Vm18) iread=$&i(Vn18)"
echo "SAMPLE ff_mm 19 ioff=$&i(Vm19) iread=$&i(Vn19)"
echo "SAMPLE ff_mm 20 ioff=$&i(Vm20) iread=$&i(Vn20)"
echo "SAMPLE ff_mm 21 ioff=$&i(Vm21) iread=$&i(Vn21)"
echo "SAMPLE ff_mm 22 ioff=$&i(Vm22) iread=$&i(Vn22)"
echo "SAMPLE ff_mm 23 ioff=$&i(Vm23) iread=$&i(Vn23)"
echo "SAMPLE ff_mm 24 ioff=$&i(Vm24) iread=$&i(Vn24)"
echo "SAMPLE ff_mm 25 ioff=$&i(Vm25) iread=$&i(Vn25)"
echo "SAMPLE ff_mm 26 ioff=$&i(Vm26) iread=$&i(Vn26)"
echo "SAMPLE ff_mm 27 ioff=$&i(Vm27) iread=$&i(Vn27)"
echo "SAMPLE ff_mm 28 ioff=$&i(Vm28) iread=$&i(Vn28)"
echo "SAMPLE ff_mm 29 ioff=$&i(Vm29) iread=$&i(Vn29)"
echo "SAMPLE ff_mm 30 ioff=$&i(Vm30) iread=$&i(Vn30)"
echo "SAMPLE ff_mm 31 ioff=$&i(Vm31) iread=$&i(Vn31)"
echo "SAMPLE ff_mm 32 ioff=$&i(Vm32) iread=$&i(Vn32)"
echo "SAMPLE ff_mm 33 ioff=$&i(Vm33) iread=$&i(Vn33)"
echo "SAMPLE ff_mm 34 ioff=$&i(Vm34) iread=$&i(Vn34)"
echo "SAMPLE ff_mm 35 ioff=$&i(Vm35) iread=$&i(Vn35)"
echo "SAMPLE ff_mm 36 ioff=$&i(Vm36) iread=$&i(Vn36)"
echo "SAMPLE ff_mm 37 ioff=$&i(Vm37) iread=$&i(Vn37)"
echo "SAMPLE ff_mm 38 ioff=$&i(Vm38) iread=$&i(Vn38)"
echo "SAMPLE ff_mm 39 ioff=$&i(Vm39) iread=$&i(Vn39)"
echo "SAMPLE ff_mm 40 ioff=$&i(Vm40) iread=$&i(Vn40)"
echo "SAMPLE ff_mm 41 ioff=$&i(Vm41) iread=$&i(Vn41)"
echo "SAMPLE ff_mm 42 ioff=$&i(Vm42) iread=$&i(Vn42)"
echo "SAMPLE ff_mm 43 ioff=$&i(Vm43) iread=$&i(Vn43)"
echo "SAMPLE ff_mm 44 ioff=$&i(Vm44) iread=$&i(Vn44)"
echo "SAMPLE ff_mm 45 ioff=$&i(Vm45) iread=$&i(Vn45)"
echo "SAMPLE ff_mm 46 ioff=$&i(Vm46) iread=$&i(Vn46)"
echo "SAMPLE ff_mm 47 ioff=$&i(Vm47) iread=$&i(Vn47)"
echo "SAMPLE ff_mm 48 ioff=$&i(Vm48) iread=$&i(Vn48)"
echo "SAMPLE ff_mm 49 ioff=$&i(Vm49) iread=$&i(Vn49)"
echo "SAMPLE ff_mm 50 ioff=$&i(Vm50) iread=$&i(Vn50)"
echo "SAMPLE ff_mm 51 ioff=$&i(Vm51) iread=$&i(Vn51)"
echo "SAMPLE ff_mm 52 ioff=$&i(Vm52) iread=$&i(Vn52)"
echo "SAMPLE ff_mm 53 ioff=$&i(Vm53) iread=$&i(Vn53)"
echo "SAMPLE ff_mm 54 ioff=$&i(Vm54) iread=$&i(Vn54)"
echo "SAMPLE ff_mm 55 ioff=$&i(Vm55) iread=$&i(Vn55)"
echo "SAMPLE ff_mm 56 ioff=$&i(Vm56) iread=$&i(Vn56)"
echo "SAMPLE ff_mm 57 ioff=$&i(Vm57) iread=$&i(Vn57)"
echo "SAMPLE ff_mm 58 ioff=$&i(Vm58) iread=$&i(Vn58)"
echo "SAMPLE ff_mm 59 ioff=$&i(Vm59) iread=$&i(Vn59)"
.endc
.end
