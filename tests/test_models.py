"""Models against hand calculations."""

import math
from pathlib import Path

import pytest

from rhips.errors import RhipsError
from rhips.models import Point, code_error, comparator, current, photodiode, retention
from rhips.models.check import Entry, judge, listed_keys
from rhips.sizing import load_sizing
from rhips.tables import DeviceTables

REPO = Path(__file__).resolve().parents[1]

# Thick oxide of 11.6 nm
OXIDE = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12


@pytest.fixture(scope="module")
def tables():
    return DeviceTables(REPO / "tables")


@pytest.fixture(scope="module")
def sizing():
    # Hand checks sit at the plan's first-pass sizes, whatever the sizer commits
    return load_sizing(REPO / "tests" / "cases" / "sizing_first_pass.toml")


def test_storage_capacitance_is_the_read_gate(tables, sizing):
    read = sizing["read"]
    hand = read.w * read.l * OXIDE
    gate = tables.dc("nfet", "tt", 27).capacitance("cgg_w", read.w, read.l, 0.1, 2.0)
    total = retention.storage_capacitance(tables, Point("tt"), sizing, 2.0)
    print(f"\nread gate {gate * 1e15:.2f} fF, W L Cox {hand * 1e15:.2f} fF, storage node {total * 1e15:.2f} fF",
          flush=True)
    assert gate == pytest.approx(hand, rel=0.15)
    assert hand < total < 1.25 * hand


def test_hold_matches_charge_over_leakage(tables, sizing):
    point = Point("ff")
    model = retention.predict(tables, point, sizing)
    swing = model.start - model.threshold
    leakage = math.sqrt(retention.leakage_one(tables, point, sizing, model.start)
                        * retention.leakage_one(tables, point, sizing, model.threshold))
    hand = model.capacitance * swing / leakage
    print(f"\nff hold: model {model.hold * 1e3:.2f} ms, C dV / I {hand * 1e3:.2f} ms "
          f"({model.capacitance * 1e15:.2f} fF, {swing:.3f} V, {leakage * 1e15:.1f} fA)", flush=True)
    assert model.hold == pytest.approx(hand, rel=0.15)


def test_read_threshold_carries_the_line_current(tables, sizing):
    # The read device must take half of VDD off 100 fF in the 190 ns that RMRE is high
    point = Point("tt")
    needed = 100e-15 * point.vdd / 2 / 190e-9
    read = sizing["read"]
    hand = tables.dc("nfet", "tt", 27).gate_voltage(read.w, read.l, point.vdd / 2, needed)
    model = retention.read_threshold(tables, point, sizing)
    print(f"\nread threshold: model {model:.3f} V, gate for {needed * 1e6:.2f} uA {hand:.3f} V", flush=True)
    assert model == pytest.approx(hand, rel=0.10)


def test_written_level_is_below_a_threshold_drop(tables, sizing):
    point = Point("tt")
    written = retention.written_level(tables, point, sizing)
    vt = tables.dc("nfet", "tt", 27).figure("vth", 0.42, 1.5, 0.1, 1.0)
    print(f"\nwritten {written:.3f} V, VDD - VT without body effect {point.vdd - vt:.3f} V", flush=True)
    assert 1.5 < written < point.vdd - vt


def test_pair_split_at_20_mv_is_the_tanh(tables, sizing):
    model = comparator.build(tables, Point("tt"), sizing)
    pair = sizing["pair"]
    nfet = tables.dc("nfet", "tt", 27)

    # Take the slope from the current curve itself, not from its gm/ID column
    gate = nfet.gate_voltage(pair.w, pair.l, 1.65, model.tail / 2)
    slope = math.log(nfet.current(pair.w, pair.l, 1.65, gate + 0.05)
                     / nfet.current(pair.w, pair.l, 1.65, gate - 0.05)) / 0.1
    hand = math.tanh(0.020 * slope / 2)
    reference_side, pd_side = model.pair_currents(0.020)
    split = (reference_side - pd_side) / model.tail
    print(f"\nsplit at 20 mV: model {split:.4f}, tanh {hand:.4f} (slope {slope:.1f} /V)", flush=True)
    assert split == pytest.approx(hand, rel=0.10)


def test_bias_currents_follow_the_mirror_ratios(tables, sizing):
    # 50 nA into a 4.2/2 reference: the 8.4/2 tail copies it by its width
    model = comparator.build(tables, Point("tt"), sizing)
    tail_hand = 50e-9 * 8.4 / 4.2
    currents = current.predict(tables, Point("tt"), sizing)
    print(f"\ntail {model.tail * 1e9:.1f} nA (hand {tail_hand * 1e9:.0f}), "
          f"fired with PD at ground {currents.fired_low * 1e9:.1f} nA, "
          f"fired with PD at 0.8 V {currents.fired_static * 1e9:.1f} nA, "
          f"dark {currents.dark_static * 1e9:.1f} nA", flush=True)
    assert model.tail == pytest.approx(tail_hand, rel=0.10)
    assert currents.dark_static == pytest.approx(tail_hand, rel=0.10)

    # A fired pixel's sink is switched off, so once PD is at ground the starved tail leaves nothing
    assert currents.fired_low < 0.05 * tail_hand
    assert currents.fired_low < currents.fired_static < tail_hand

    # Just below VREF the pair still carries the whole tail, the most that a fired pixel draws
    print(f"fired at its worst {currents.fired_peak * 1e9:.1f} nA with PD at {currents.fired_peak_pd:.2f} V "
          f"(hand {tail_hand * 1e9:.0f})", flush=True)
    assert currents.fired_peak == pytest.approx(tail_hand, rel=0.10)
    assert currents.fired_peak >= currents.fired_static
    assert 1.2 < currents.fired_peak_pd < 1.3


def test_photodiode_charge_is_the_junction_integral(tables, sizing):
    # The kit's ndiode: CJ 1.35 fF/um2 at tt, MJ 0.44, PB 0.729 V, CJSW 36 aF/um
    node = photodiode.Node(tables, Point("tt"), sizing)
    area, perimeter = node.area, node.perimeter

    def integral(v):
        return 1.35e-15 * area * 0.729 / (1 - 0.44) * (1 + v / 0.729) ** (1 - 0.44)
    hand = integral(3.3) - integral(1.3) + 36e-18 * perimeter * 2.0
    model = node.charge(3.3, 1.3)
    print(f"\ncharge from VDD to VREF: model {model * 1e15:.1f} fC, photodiode alone {hand * 1e15:.1f} fC",
          flush=True)
    assert hand < model < 1.25 * hand


def test_kick_delays_the_crossing_by_its_charge(tables, sizing):
    point = Point("tt")
    node = photodiode.Node(tables, point, sizing)
    photocurrent = 65e-12
    plain = code_error.crossing_time(node, photocurrent, point.vdd, 1.3)
    kicked = code_error.crossing_time(node, photocurrent, point.vdd + 2e-3, 1.3)
    hand = 2e-3 * node.capacitance(point.vdd) / (photocurrent + node.dark_current(point.vdd))
    print(f"\n2 mV kick: crossing later by {(kicked - plain) * 1e6:.3f} us, hand {hand * 1e6:.3f} us", flush=True)
    assert kicked - plain == pytest.approx(hand, rel=0.10)


def test_dark_limited_target_fails(tables, sizing):
    # At ff and 85 C the dark current alone crosses VREF in about 3 ms
    steps = code_error.predict(tables, Point("ff", 85), sizing, steps=[2000])
    print(f"\nff 85 C, step 2000: photocurrent {steps[0].photocurrent * 1e12:.1f} pA", flush=True)
    with pytest.raises(RhipsError, match="before step 3999"):
        code_error.predict(tables, Point("ff", 85), sizing, steps=[3999])


def test_code_targets_span_the_frame():
    steps = code_error.target_steps()
    print(f"\ntargets {steps}", flush=True)
    assert steps[0] == 2 and steps[-1] == 3999 and len(steps) == 8
    assert steps == sorted(set(steps))


@pytest.mark.parametrize("errors, expected", [({2: 1, 3999: -6}, (3999, 6)), ({3999: -6, 2: 1}, (3999, 6)),
                                              ({2: 3, 3999: 2}, (2, 3))])
def test_worst_code_error_in_either_order(errors, expected):
    targets = [code_error.Target(step=step, photocurrent=1e-10, crossing=0.0, lag=0.0, kick=0.0, offset=0.0,
                                 decoded=step + error) for step, error in errors.items()]
    assert code_error.worst_error(targets) == expected


# Model check verdicts

def entry(model, simulated, figure="hold"):
    return Entry(figure, "ff", 27, model, simulated, "ms", 1e3)


@pytest.mark.parametrize("model, agrees", [(1.39, True), (1.41, False), (0.61, True), (0.59, False)])
def test_bar_is_40_percent_either_side(model, agrees):
    print(f"\nmodel {model} against 1.0: error {entry(model, 1.0).error:+.2f}", flush=True)
    assert entry(model, 1.0).agrees is agrees


def test_never_agrees_only_with_never():
    assert entry(math.inf, None).agrees
    assert not entry(0.05, None).agrees
    assert not entry(math.inf, 0.05).agrees
    assert entry(math.inf, None).error is None


def test_listed_miss_passes_and_stale_row_fails():
    miss, good, free = entry(2.0, 1.0), entry(1.0, 1.0, "delay_20mv"), entry(9.0, 1.0, "ramp_lag")
    unlisted, stale, unknown = judge([miss, good, free], set())
    assert unlisted == [miss] and not stale and not unknown

    unlisted, stale, unknown = judge([miss, good, free], {miss.key, good.key, "rhips:model:hold:nokit_27"})
    assert not unlisted and stale == [good] and unknown == ["rhips:model:hold:nokit_27"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(RhipsError, match="pending list .* is missing"):
        listed_keys(tmp_path / "pending")


def test_pending_keys_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nrhips:model:hold:ff_85   model 1.5 ms against 2.9 ms\n"
                    "pwm_pixel:spec:delay   not built\n")
    assert listed_keys(path) == {"rhips:model:hold:ff_85"}
