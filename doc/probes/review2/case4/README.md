# Retention with a low-threshold write device

A stored 1 leaks away mainly through the write device's subthreshold current into the data line, which is at 0 V after the write. A write device whose threshold sits below the mean leaks more, and the retention bench simulates only the nominal device. These runs measure how much hold time a low threshold costs at ff and 27 C, the leakiest corner of the binding row.

## Read level

The read level is the lowest SN that still reads 1. `read.cir` holds SN with a source, precharges a 100 fF read line to 3.3 V with `.ic`, pulses RMRE for 200 ns (20 ns edges) and records the line at the end of the pulse. SN is stepped from 0.40 to 1.80 V in 10 mV steps, and `find_level.py` interpolates the level where the line ends at 1.65 V. The deck takes `CORNER` and `TEMP`, and `./runs.sh case4/read_tt` from the review folder runs the sweep and prints the level.

| Run | Corner | Read level |
|---|---|---|
| `case4/read_tt` | tt, 27 C | 0.902 V |
| `case4/read_ss` | ss, 27 C | 0.938 V |
| `case4/read_ff` | ff, 27 C | 0.866 V |
| `case4/read_ff85` | ff, 85 C | 0.806 V |

## Hold runs

`hold.cir` writes the weakest 1 of the retention bench (bus up 1 us before WWL falls at 2.00 us, bus low 50 ns after the 20 ns WWL edge) and holds it with `gmin` and `abstol` of 1e-18 until SN passes 0.80 V. It takes the corner, temperature and `gmin` as `CORNER`, `TEMP` and `GMIN`, the list of threshold shifts as `SHIFTS`, and the stop time and maximum step as `STOP` and `STEP`. The run `case4/hold_ff` is at ff and 27 C with the four shifts of the table below. The sky130 subcircuit takes no `delvto`, so the write device's threshold is lowered with a DC source in series with its gate that puts the gate dV above WWL. The shifts are whole multiples of sigma = 8.2 mV um / sqrt(0.42 um x 1.5 um) = 10.33 mV.

Two runs check the method. `case4/delvto_check` (`delvto_check.cir`) lowers the `delvto` that the model already gives the inner BSIM4 instance by 34.09 mV with `alter`, with the gate source at zero. `case4/hold_ff_gmin` repeats the nominal and 3.3 sigma runs with `gmin` of 5e-19. `case4/hold_ff85` repeats the nominal and 3.3 sigma runs at 85 C for the stretch row, with a 20 ms stop and a 5 us step. Each hold run prints, per shift, the written level, the hold to the corner's read level and SN at 5 ms. For the read device below, reduce the same waveforms at the raised level with `python3 hold_report.py 0.884 2.02e-6 runs/case4/hold_ff/sn_3`.

## Results

Hold is the time from the end of the WWL edge until SN falls to the read level.

| Write device shift | SN written | SN at 5 ms | Hold to 0.866 V |
|---|---|---|---|
| nominal | 2.139 V | 1.967 V | 37.3 ms |
| -1 sigma (10.33 mV) | 2.148 V | 1.942 V | 31.5 ms |
| -3 sigma (30.99 mV) | 2.165 V | 1.874 V | 22.5 ms |
| -3.3 sigma (34.09 mV) | 2.168 V | 1.862 V | 21.4 ms |
| -3.3 sigma through `delvto` | 2.168 V | 1.861 V | 21.4 ms |
| nominal, `gmin` 5e-19 | 2.139 V | 1.967 V | 37.3 ms |
| -3.3 sigma, `gmin` 5e-19 | 2.168 V | 1.862 V | 21.4 ms |

A read device 3.3 sigma high (8.2 mV um / 1.5 um x 3.3 = 18 mV) raises the read level to about 0.884 V, because a gate source on the read device shifts its level by the same amount. Read from the same waveforms, this shortens the -3.3 sigma hold to 21.1 ms.

At ff and 85 C the cell holds 1.94 ms nominal and 1.24 ms at -3.3 sigma, against the read level of 0.806 V.

As a hand calculation, 34 mV cut the ff hold by a factor of 1.74 at 27 C. If that rate held for larger shifts, a shift of about 123 mV (12 sigma) would be needed to bring the hold down to 5 ms.

## Verdict

The case does not hold for the binding row. The worst write device (-3.3 sigma) at ff and 27 C still holds 21.4 ms, 4.3 times the 5 ms limit, so a bench without mismatch does not pass a failing cell. Mismatch does cost 43 % of the hold at 27 C and 36 % at 85 C, where the nominal cell already fails the stretch row. The gate source and the `delvto` route agree to 0.2 %, and halving `gmin` does not change the hold at the shown precision. The `ff_mm` section was not needed, because the model file shows that the mismatch term is exactly a `delvto` of 8.2 mV um / sqrt(W L).

## Fix

Give the sizer's retention model a write device shifted by -3.3 sigma and add a retention variant with that shift at the leakiest corner, so that the 85 C stretch target and the prediction check are sized against the device that will set the array's hold. No change of the first-pass sizes is needed for the 27 C row.
