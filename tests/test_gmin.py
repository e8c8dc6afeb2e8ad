"""Hold time against gmin at ff and 27 C."""

import time

from rhips import reference
from rhips.bench import write_netlist

CORNER = "ff"
TEMPERATURE = 27

# Long enough for the ff hold (about 37 ms), short enough for CI
STOP = 0.1


def test_halving_gmin_keeps_the_hold(tmp_path, repo_root):
    # Write the schematic netlist
    print(flush=True)
    netlist = write_netlist(tmp_path / "build", repo_root / "tests" / "cases" / "sizing_first_pass.toml")
    runs = tmp_path / "runs"

    # Find the level that still reads 1
    threshold = reference.read_threshold(netlist, CORNER, TEMPERATURE, runs, low=0.6, high=1.2,
                                         step=0.02)["threshold"]

    # Hold at both gmin values
    holds = {}
    for gmin in (reference.GMIN, reference.GMIN / 2):
        started = time.monotonic()
        result = reference.droop(netlist, CORNER, TEMPERATURE, runs, threshold, gmin=gmin,
                                 stop=STOP)
        assert result["hold"] is not None, \
            f"SN0 never reached {threshold:.4f} V within {STOP * 1e3:g} ms at gmin {gmin:g} S"
        holds[gmin] = result["hold"]
        print(f"gmin {gmin:g} S: hold {result['hold'] * 1e3:.4f} ms "
              f"({time.monotonic() - started:.1f} s)", flush=True)

    # Compare
    full, half = holds.values()
    change = abs(half - full) / full
    print(f"halving gmin moved the hold by {change * 100:.4f} %", flush=True)
    assert change < 0.05
