"""Current bench: frame average, worst pick and a hand check of the bias currents."""

import pytest

from rhips import bench
from rhips.errors import RhipsError
from rhips.measure import current
from rhips.sizing import load_sizing

FRAME = 4098e-6
WINDOW = 34e-6

LOG = """\
fire                =  4.062298e-06
dark_charge         =  3.46277e-12 from=  0.00000e+00 to=  3.40000e-05
bright_charge       =  3.03354e-12 from=  0.00000e+00 to=  3.40000e-05
dark_static         =  1.036587e-07 from=  1.800000e-05 to=  3.400000e-05
bright_static       =  8.496241e-08 from=  1.800000e-05 to=  3.400000e-05
fired_static        =  1.740662e-07 from=  1.800000e-05 to=  3.400000e-05
fire_us = 2.062298e+00
fired_peak = 1.837270e-07
frame = 4.098000e-03
window = 3.400000e-05
"""


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_frame_average_by_hand():
    # 3.46 pC in the 34 us window, then 103.66 nA for the other 4064 us of the 4098 us frame
    by_hand = (3.46277e-12 + 103.6587e-9 * 4064e-6) / 4098e-6
    assert current.frame_average(3.46277e-12, 1.036587e-7, WINDOW, FRAME) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(103.644e-9, rel=1e-5)


def test_window_as_long_as_the_frame_is_the_frame():
    assert current.frame_average(4.1e-10, 1e-7, FRAME, FRAME) == pytest.approx(4.1e-10 / FRAME)


@pytest.mark.parametrize("window", [FRAME * 1.0001, 0.0, -1e-6])
def test_window_outside_the_frame_fails(window):
    with pytest.raises(RhipsError, match="does not fit"):
        current.frame_average(1e-12, 1e-7, window, FRAME)


@pytest.mark.parametrize("dark, bright, worse", [(103e-9, 85e-9, "dark"), (85e-9, 103e-9, "bright")])
def test_worse_pixel_in_both_orders(dark, bright, worse):
    figures = {"frame": FRAME, "window": WINDOW, "dark_charge": dark * WINDOW, "bright_charge": bright * WINDOW,
               "dark_static": dark, "bright_static": 1e-9, "fired_peak": bright}
    found, (pixel, value) = current.averages(figures)
    assert pixel == worse
    assert value == pytest.approx(max(dark, bright))
    assert found["dark"] == pytest.approx(dark) and found["bright"] == pytest.approx(bright)


def test_bright_pixel_extends_with_the_fired_peak():
    """The bright pixel's frame after the window takes the fired peak, not its own drifting current."""
    figures = current.read_log_text(LOG, "case")
    found, (pixel, value) = current.averages(figures)
    by_hand = (3.03354e-12 + 183.727e-9 * 4064e-6) / 4098e-6
    assert found["bright"] == pytest.approx(by_hand, rel=1e-12)
    assert (pixel, value) == ("bright", found["bright"])


def test_log_gives_the_supply_figure(tmp_path, capsys):
    assert current.main([str(write_log(tmp_path, LOG))]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "supply_na = 182.943" in printed
    assert "dark_na = 103.644" in printed
    assert "fired_static_na = 174.066" in printed


def test_missing_log_fails(tmp_path, capsys):
    assert current.main([str(tmp_path / "absent.log")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("dark_static         =  1.036587e-07", "dark_static         =  garbage"),
     "no dark_static"),
    (lambda text: text.replace("window = 3.400000e-05\n", ""), "no window"),
    (lambda text: text + " meas tran bright_pd find v(xbright.pd) at=3.4e-05 failed!\n", "failed"),
])
def test_garbled_or_failed_log_fails(tmp_path, capsys, edit, says):
    assert current.main([str(write_log(tmp_path, edit(LOG)))]) == 1
    assert says in capsys.readouterr().err


def test_bias_currents_by_hand(extracted_netlist, repo_root, tmp_path):
    """Static currents of the extracted pixel against the mirror ratios of its bias devices.

    A fired pixel's WWL is low, which switches stage 2's sink off, so at its worst, with PD
    just below VREF where the tail is whole, it draws the tail alone.
    """
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    reference = bench.BIAS_WIDTH / bench.BIAS_LENGTH
    tail = bench.BIAS_CURRENT * (sizing["tail"].w / sizing["tail"].l) / reference
    stage2 = bench.BIAS_CURRENT * (sizing["stage2_n"].w / sizing["stage2_n"].l) / reference

    figures = bench.run_deck("current", extracted_netlist, "tt", 27, tmp_path, "current_tt_27",
                             expect=["dark_static", "fired_peak"])
    dark, peak = figures["dark_static"], figures["fired_peak"]
    print(f"\ndark {dark * 1e9:.1f} nA against the tail's {tail * 1e9:.1f} nA, fired at its worst "
          f"{peak * 1e9:.1f} nA against the tail alone, with stage 2's {stage2 * 1e9:.1f} nA switched off",
          flush=True)

    # A 25 % band catches a mirror ratio off by two either way, and half the sink's current
    # a sink left on
    assert peak < tail + stage2 / 2, f"sink left on: a fired pixel draws up to {peak * 1e9:.1f} nA"
    assert dark == pytest.approx(tail, rel=0.25)
    assert peak == pytest.approx(tail, rel=0.25)
