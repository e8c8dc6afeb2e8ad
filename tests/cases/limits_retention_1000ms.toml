# Test case: the locked specification with a retention that no gain cell reaches

kind = "analog"
kit = "sky130"

# Process corners at the nominal supply
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27

# Binding rows
[[spec]]
name = "retention"
figure = "retention.hold_ms"
min = 1000
unit = "ms"
about = "longest hold after which a stored 1 still reads as 1, data bus held low"
at = {temp = 27}

[[spec]]
name = "retention0"
figure = "retention.hold0_ms"
min = 5
unit = "ms"
about = "longest hold after which a stored 0 still reads as 0, data bus held high"
at = {temp = 27}

[[spec]]
name = "current"
figure = "current.supply_na"
max = 200
unit = "nA"
about = "average pixel supply current over a frame, worst photocurrent"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "delay"
figure = "delay.delay_us"
max = 1.0
unit = "us"
about = "comparator delay at 20 mV overdrive"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 10
unit = "mV"
about = "comparator input offset, sigma of 30 fixed-seed samples"
samples = 30
statistic = "sigma"

[[spec]]
name = "code"
figure = "code.error_lsb"
max = 2
unit = "LSB"
about = "worst 12-bit code error of eight photocurrents whose ideal crossings span 2 us to 4 ms"

[[spec]]
name = "area"
figure = "pwm_pixel.area_um2"
max = 900
unit = "um2"
about = "pixel layout area"

# Array acceptance rows
[[spec]]
name = "array_code"
figure = "array.error_lsb"
max = 2
unit = "LSB"
about = "worst code error of the 8x8 array's corner pixels, fired on both sides of a cycle boundary"

[[spec]]
name = "array_dark"
figure = "array.false_fires"
max = 0
unit = "pixels"
about = "dark pixels of the 8x8 array that report a fire"

[[spec]]
name = "pattern"
figure = "pattern.errors"
max = 0
unit = "bits"
about = "bits of the extracted 4x4 tile that read back differently from the counter word at their write"

# Stretch rows
[[spec]]
name = "retention_hot"
figure = "retention.hold_ms"
min = 5
unit = "ms"
about = "retention of a stored 1 at 85 C"
at = {temp = 85}
stretch = true

[[spec]]
name = "retention_low_supply"
figure = "retention.hold_ms"
min = 5
unit = "ms"
about = "retention of a stored 1 at the low end of the supply range"
at = {vdd = 3.0, temp = 27}
stretch = true

[[spec]]
name = "dark_hot"
figure = "dark.crossing_ms"
min = 4.13
unit = "ms"
about = "time for the dark current alone to bring PD to VREF, so a dark pixel stays dark for a frame"
at = {temp = 85}
stretch = true

[[spec]]
name = "fill_factor"
figure = "fill.fill_factor_pct"
min = 15
unit = "%"
about = "drawn photodiode junction area over pixel area"
stretch = true

[[spec]]
name = "current_low"
figure = "current.supply_na"
max = 50
unit = "nA"
about = "average pixel supply current, stretch target"
at = {temp = [-40, 27, 85]}
stretch = true
