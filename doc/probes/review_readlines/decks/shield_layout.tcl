# Three parallel metal-1 lines beside a photodiode
snap user
cellname rename (UNNAMED) shield
edit

# draw photodiode and its contact
box 0um 0um 12um 12um
paint ndiode
box 11.0um 5.8um 11.5um 6.3um
paint ndiodec
box 10.9um 5.7um 11.6um 6.4um
paint locali
box 11.1um 5.9um 11.4um 6.2um
paint viali
box 10.9um 5.75um 14.14um 6.35um
paint metal1

# draw PD route, read line and data line at minimum pitch
box 14.0um 0um 14.14um 20um
paint metal1
label PD n metal1
box 14.28um 0um 14.42um 20um
paint metal1
label RBL n metal1
box 14.56um 0um 14.70um 20um
paint metal1
label D n metal1

# report the default coupling threshold
puts "ext2spice cthresh default [ext2spice cthresh] fF"

# extract with every coupling kept, then at the default threshold
extract all
ext2spice cthresh 0
ext2spice -o shield_cthresh0.spice
ext2spice cthresh 2.0
ext2spice -o shield_default.spice
quit -noprompt
