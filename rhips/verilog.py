"""Verilog models against the code model."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rhips import frame
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.files import output_folder, write_atomic
from rhips.gray import DARK_CODE, FRAME_STEPS, cycle, nibble, whole
from rhips.stimulus import STEP, frame_schedule, frame_text, sim_time

SOURCES = Path(__file__).resolve().parent.parent / "verilog"
MODELS = ("pwm_pixel.v", "pwm_array.v")
PIXEL_BENCH = "tb_pwm_pixel"
ARRAY_BENCH = "tb_pwm_array"
BUILD = Path("build/verilog")

# Every step of the counter once, one per pixel of a 16 x 16 array in each of 16 frames
ROWS = COLUMNS = 16
FRAMES = FRAME_STEPS // (ROWS * COLUMNS)

# Fire points inside a step, spread over it and clear of the bus edges
FIRE_OFFSETS = (0.1e-6, 0.3e-6, 0.5e-6, 0.7e-6, 0.9e-6)

# Operations of the testbench's vectors
SET_RST_B, SET_RST, SET_CCLK, SET_DATA, SET_RRRE, SET_RMRE, SET_PCH_B, SET_HOLD_B, SET_COMP, SENSE = range(1, 11)
STOP = 15
TIME_BITS = 44
PICOSECOND = 1e-12

FIXED_SOURCES = {"vrst_b": SET_RST_B, "vrst": SET_RST, "vcclk": SET_CCLK, "vpch": SET_PCH_B, "vhold": SET_HOLD_B}
BUS_SOURCE = re.compile(r"vd([0-3])")
ROW_SOURCE = re.compile(r"v(rrre|rmre)_(\d+)")
SOURCE_LINE = re.compile(r"^(v\w+)\s+\S+\s+0\s+(?:dc\s+(\S+)|pwl\()\s*$", re.IGNORECASE)
READ_LINE = re.compile(r"^(\d+) (\d+) ([01xzXZ]+) ([01xzXZ]+) ([01xzXZ]+) ([01xzXZ]+) ([01xzXZ]+)$")
PLAYED = re.compile(r"tb_pwm_array: (\d+) vectors played")


@dataclass(frozen=True)
class Sense:
    frame: int
    line: str
    index: int
    at: int


@dataclass(frozen=True)
class Miss:
    step: int | None
    frame: int
    row: int
    column: int
    expected: str
    read: str

    def __str__(self):
        what = "dark pixel" if self.step is None else f"step {self.step}"
        return (f"{what} (frame {self.frame}, pixel {self.row},{self.column}): "
                f"expected {self.expected}, read {self.read}")


@dataclass(frozen=True)
class PatternPixel:
    row: int
    column: int
    step: int
    fall: float
    cycle: int
    nibble: int


# Stimulus as events

def pwl_sources(text):
    """Points of every voltage source in a frame stimulus, by source name."""
    sources, numbers, name = {}, [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if name is None:
                raise RhipsError(f"stimulus line {number}: continuation outside a PWL source")
            body = line[1:].split()
            if body == [")"]:
                if len(numbers) % 2:
                    raise RhipsError(f"stimulus source {name} has an odd count of PWL values")
                sources[name] = list(zip(numbers[0::2], numbers[1::2]))
                name = None
            else:
                numbers += [float(value) for value in body]
            continue
        match = SOURCE_LINE.match(line)
        if not match or name is not None:
            raise RhipsError(f"stimulus line {number} is not a voltage source: {line}")
        if match.group(2) is not None:
            sources[match.group(1)] = [(0.0, float(match.group(2)))]
        else:
            name, numbers = match.group(1), []
    if name is not None:
        raise RhipsError(f"stimulus source {name} is not closed")
    return sources


def source_target(name):
    """Operation and index of the testbench signal that a stimulus source drives."""
    if name in FIXED_SOURCES:
        return FIXED_SOURCES[name], 0
    match = BUS_SOURCE.fullmatch(name)
    if match:
        return SET_DATA, int(match.group(1))
    match = ROW_SOURCE.fullmatch(name)
    if match:
        return (SET_RRRE if match.group(1) == "rrre" else SET_RMRE), int(match.group(2))
    raise RhipsError(f"stimulus source {name} drives no signal of {ARRAY_BENCH}")


def crossings(points, threshold=VDD / 2):
    """Starting level of a PWL waveform and the (time, level) of each crossing of the threshold."""
    start = level = points[0][1] > threshold
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v1 > threshold) != level:
            level = not level
            found.append((t0 + (threshold - v0) / (v1 - v0) * (t1 - t0), level))
    return start, found


def stimulus_events(schedule):
    """Each source of the frame stimulus as logic events (simulation time, operation, argument)."""
    events = []
    for name, points in pwl_sources(frame_text(schedule)).items():
        operation, index = source_target(name)
        start, changes = crossings(points)
        events.append((0.0, operation, index << 1 | start))
        events += [(at, operation, index << 1 | level) for at, level in changes]
    return events


def sense_events(schedule):
    """A sense at each time that the decoder judges a line: (simulation time, line, index)."""
    scans = frame.sense_times(schedule, frame.prdy_node(0))
    readouts = frame.sense_times(schedule, frame.memory_node(0, 0))
    return [(at, "scan", index) for index, at in enumerate(scans)] + \
        [(at, "readout", row) for row, at in enumerate(readouts)]


def frame_period(schedule):
    """Simulation time from one frame's start to the next, a whole microsecond past the readout."""
    return (math.ceil(sim_time(schedule.end) / STEP + 1e-6) + 1) * STEP


def picoseconds(seconds):
    return round(seconds / PICOSECOND)


def vectors(schedule, columns, frames):
    """The testbench's vectors for a run of frames and the senses in the order that it prints them.

    frames holds one dict per frame of (row, column) to the frame time of the pixel's fire, or None
    for a pixel that stays dark.
    """
    stimulus = stimulus_events(schedule)
    senses = sense_events(schedule)
    period = frame_period(schedule)
    events, expected = [], []
    for number, fires in enumerate(frames):
        offset = number * period

        # Clear every COMP with the reset, then fire the lit pixels
        for row in range(schedule.rows):
            for column in range(columns):
                pixel = row * columns + column
                events.append((picoseconds(offset), len(events), SET_COMP, pixel << 1))
                fire = fires.get((row, column))
                if fire is not None:
                    events.append((picoseconds(offset + sim_time(fire)), len(events), SET_COMP, pixel << 1 | 1))

        events += [(picoseconds(offset + at), len(events) + index, operation, argument)
                   for index, (at, operation, argument) in enumerate(stimulus)]
        for at, line, index in senses:
            stamp = picoseconds(offset + at)
            events.append((stamp, len(events), SENSE, index))
            expected.append(Sense(number, line, index, stamp))

    events.sort()
    end = events[-1][0] + picoseconds(STEP)
    if end >= 1 << TIME_BITS:
        raise RhipsError(f"a run of {len(frames)} frames outlasts the testbench's {TIME_BITS}-bit time")
    words = [f"{at:011x}{operation:x}{argument:04x}" for at, _, operation, argument in events]
    words.append(f"{end:011x}{STOP:x}0000")
    expected.sort(key=lambda sense: sense.at)
    return "\n".join(words) + "\n", expected


# Icarus

def tool(name):
    found = shutil.which(name)
    if not found:
        raise RhipsError(f"{name} is not on PATH; install Icarus Verilog (apt-get install iverilog)")
    return found


def compile_bench(bench, folder, sources=SOURCES, parameters=None):
    """Compile a testbench with the models and return the compiled file."""
    sources = Path(sources)
    files = [sources / f"{bench}.v", *(sources / model for model in MODELS)]
    for path in files:
        if not path.is_file():
            raise RhipsError(f"Verilog source {path} is missing")
    compiled = Path(folder) / f"{bench}.vvp"
    compiled.parent.mkdir(parents=True, exist_ok=True)
    settings = [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(compiled), *settings, *map(str, files)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not compiled.is_file():
        raise RhipsError(f"iverilog could not compile {bench} (status {result.returncode}):\n"
                         f"{(result.stderr or result.stdout).strip()}")
    if result.stderr.strip():
        print(result.stderr.strip(), file=sys.stderr)
    return compiled


def simulate(compiled, *plusargs):
    """Run a compiled testbench and return what it printed, refusing a failed run."""
    result = subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", output, re.MULTILINE):
        raise RhipsError(f"vvp {compiled.name} failed (status {result.returncode}):\n{output.strip()}")
    return output


def check_pixel(folder, sources=SOURCES):
    """Run the pixel's own testbench and return its summary line."""
    output = simulate(compile_bench(PIXEL_BENCH, folder, sources))
    match = re.search(r"^tb_pwm_pixel: (\d+) checks, (\d+) failed$", output, re.MULTILINE)
    if not match:
        raise RhipsError(f"{PIXEL_BENCH} printed no summary:\n{output.strip()}")
    if int(match.group(2)) or not int(match.group(1)):
        raise RhipsError(f"{PIXEL_BENCH} failed:\n{output.strip()}")
    return match.group(0)


# Array runs

def volts(level, sense, column, name):
    if level == "1":
        return VDD
    if level == "0":
        return 0.0
    raise RhipsError(f"{name}_{column} is {level} at {sense.at} ps (frame {sense.frame}), not a logic level")


def read_senses(path, expected, columns):
    """Line levels at every sense as voltages, by frame and node, checked against the senses sent."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"the testbench wrote no reads to {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != len(expected):
        raise RhipsError(f"{path} holds {len(lines)} reads, expected {len(expected)}")

    by_frame = {}
    for number, (line, sense) in enumerate(zip(lines, expected), start=1):
        match = READ_LINE.match(line)
        if not match or any(len(match.group(group)) != columns for group in range(3, 8)):
            raise RhipsError(f"{path}:{number}: not a read of {columns} columns: {line}")
        if int(match.group(1)) != sense.at or int(match.group(2)) != sense.index:
            raise RhipsError(f"{path}:{number}: read at {match.group(1)} ps, expected {sense.at} ps")
        prdy, *memory = match.group(3), *reversed(match.group(4, 5, 6, 7))
        nodes = by_frame.setdefault(sense.frame, {})
        for column in range(columns):
            place = columns - 1 - column
            if sense.line == "scan":
                nodes.setdefault(frame.prdy_node(column), []).append(volts(prdy[place], sense, column, "PRDY"))
            else:
                for bit in range(frame.BITS):
                    node = frame.memory_node(bit, column)
                    nodes.setdefault(node, []).append(volts(memory[bit][place], sense, column, f"RBL{bit}"))
    return [by_frame.get(number, {}) for number in range(max(by_frame) + 1)] if by_frame else []


def play(rows, columns, steps, frames, folder, sources=SOURCES):
    """Run frames through the array model and decode each with the readout decoder."""
    rows = whole(rows, "array height", 2, 16)
    columns = whole(columns, "array width", 2, 16)
    schedule = frame_schedule(rows, steps)
    folder = Path(folder)
    text, expected = vectors(schedule, columns, frames)
    vectors_path = write_atomic(folder / "vectors.hex", text)
    reads_path = folder / "reads.txt"
    if reads_path.exists():
        reads_path.unlink()

    compiled = compile_bench(ARRAY_BENCH, folder, sources, {"ROWS": rows, "COLUMNS": columns})
    output = simulate(compiled, f"+vectors={vectors_path}", f"+reads={reads_path}")
    played = PLAYED.search(output)
    if not played or int(played.group(1)) != len(text.splitlines()):
        raise RhipsError(f"{ARRAY_BENCH} did not play all {len(text.splitlines())} vectors:\n{output.strip()}")

    senses = read_senses(reads_path, expected, columns)
    if len(senses) != len(frames):
        raise RhipsError(f"{ARRAY_BENCH} read {len(senses)} frames, expected {len(frames)}")
    return [frame.decode_frame(schedule, columns, nodes) for nodes in senses]


def word_text(recorded, low):
    return f"{'dark' if recorded is None else f'cycle {recorded}'} nibble {low:04b}"


def read_text(pixel):
    return f"{word_text(pixel.cycle, pixel.nibble)} (step {pixel.step}{', dark' if pixel.dark else ''})"


def compare(decoded, frames):
    """Every pixel whose decoded word differs from the code model's word for its step."""
    misses = []
    for number, (pixels, fires) in enumerate(zip(decoded, frames)):
        for pixel in pixels:
            step = fires.get((pixel.row, pixel.column))
            if step is None:
                good = pixel.dark and pixel.cycle is None and pixel.step == DARK_CODE
                expected = "dark (step 4095, dark)"
            else:
                good = (not pixel.dark and pixel.cycle == cycle(step) and pixel.nibble == nibble(step)
                        and pixel.step == step)
                expected = f"{word_text(cycle(step), nibble(step))} (step {step})"
            if not good:
                misses.append(Miss(step, number, pixel.row, pixel.column, expected, read_text(pixel)))
    return misses


def step_frames(rows=ROWS, columns=COLUMNS, count=FRAMES):
    """Steps of each frame by pixel, so that the frames together fire every step once."""
    pixels = rows * columns
    return [{(index // columns, index % columns): number * pixels + index for index in range(pixels)}
            for number in range(count)]


def fire_time(step):
    return step * STEP + FIRE_OFFSETS[step % len(FIRE_OFFSETS)]


def check_steps(folder, sources=SOURCES, count=FRAMES):
    """Fire every step of the counter in the array model and compare the words with the code model."""
    frames = step_frames(count=count)
    fires = [{place: fire_time(step) for place, step in steps.items()} for steps in frames]
    decoded = play(ROWS, COLUMNS, FRAME_STEPS, fires, folder, sources)
    return sum(len(steps) for steps in frames), compare(decoded, frames)


# Pattern bench replay

def read_pattern(path):
    """The pixels of a pattern bench extract: placed step, WWL fall and the word read back."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"pattern extract {path} is missing")
    pixels = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6 or not re.fullmatch(r"[01]{4}", fields[5]):
                raise ValueError
            row, column, step, recorded = (int(fields[index]) for index in (0, 1, 2, 4))
            fall = float(fields[3]) * 1e-6
        except ValueError:
            raise RhipsError(f"{path}:{number}: expected row column step wwl_fall_us cycle nibble") from None
        if not math.isfinite(fall):
            raise RhipsError(f"{path}:{number}: the WWL fall is not a finite time")
        pixels.append(PatternPixel(row, column, step, fall, recorded, int(fields[5], 2)))
    if not pixels:
        raise RhipsError(f"pattern extract {path} holds no pixels")
    return pixels


def replay_pattern(path, folder, sources=SOURCES):
    """Fire the extract's pixels at their WWL falls in the tile's frame and compare the words."""
    from rhips.measure import pattern

    pixels = read_pattern(path)
    fires = {(pixel.row, pixel.column): pixel.fall for pixel in pixels}
    decoded = play(pattern.ROWS, pattern.COLUMNS, pattern.STEPS, [fires], folder, sources)[0]
    by_place = {(pixel.row, pixel.column): pixel for pixel in decoded}
    misses = []
    for pixel in pixels:
        read = by_place[(pixel.row, pixel.column)]
        if read.cycle != pixel.cycle or read.nibble != pixel.nibble:
            misses.append(Miss(pixel.step, 0, pixel.row, pixel.column,
                               f"{word_text(pixel.cycle, pixel.nibble)} as the transistor tile read it",
                               read_text(read)))
    return pixels, misses


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.verilog",
                                     description="the Verilog pixel and array models against the code model")
    parser.add_argument("--out", default=str(BUILD), help="folder for the compiled benches and vectors")
    parser.add_argument("--sources", default=str(SOURCES), help="folder of the Verilog sources")
    parser.add_argument("--pattern", default=None, help="pattern bench extract to replay through the array model")
    parser.add_argument("--frames", type=int, default=FRAMES,
                        help=f"frames of the step check, {ROWS * COLUMNS} steps each (default {FRAMES}, every step)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    failed = False
    try:
        folder = output_folder(arguments.out, "--out")
        frames = whole(arguments.frames, "--frames", 1, FRAMES)

        print(f"{PIXEL_BENCH}: directed checks of one pixel", flush=True)
        print(check_pixel(folder / "pixel", arguments.sources), flush=True)

        print(f"{ARRAY_BENCH}: {ROWS} x {COLUMNS} array, {frames} frame{'s' * (frames > 1)} of {FRAME_STEPS} steps, "
              f"one pixel fired in each step", flush=True)
        compared, misses = check_steps(folder / "steps", arguments.sources, frames)
        for miss in misses:
            print(f"mismatch: {miss}")
        print(f"{compared} steps compared, {len(misses)} mismatches", flush=True)
        failed |= bool(misses)

        if arguments.pattern:
            print(f"{ARRAY_BENCH}: pattern replay of {arguments.pattern}", flush=True)
            pixels, misses = replay_pattern(arguments.pattern, folder / "pattern", arguments.sources)
            for miss in misses:
                print(f"mismatch: {miss}")
            print(f"{len(pixels)} pattern pixels compared, {len(misses)} mismatches", flush=True)
            failed |= bool(misses)
    except RhipsError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1

    print(f"verilog: {'FAIL' if failed else 'pass'} in {time.monotonic() - started:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
