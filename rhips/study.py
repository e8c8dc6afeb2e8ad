"""Thesis study."""

import math
import re
from dataclasses import dataclass

from rhips import gray
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.stimulus import STEP

# Chapter 4 of the thesis, Sections 4.3 and 4.4
THESIS_STEP = 1e-6
THESIS_T_MIN = 100e-9
THESIS_T_MAX = 1e-3
THESIS_I_MAX = 100e-9
THESIS_I_MIN = 1e-12
THESIS_VDD = 1.8
THESIS_VREF = 1.5
THESIS_SWING = THESIS_VDD - THESIS_VREF
EXAMPLE_CURRENT = 300e-12
EXAMPLE_CROSSING = 11.79e-6
EXAMPLE_NIBBLE = "0011"
EXAMPLE_UPPER = "11111110"
EXAMPLE_WORD = "111111100011"
EXAMPLE_R0_TIME = 15.5e-6
DEFAULT_BITS = (10, 11, 12)
MOST_BITS = 24

# Figure 4.1 as the text conversion printed it, row by row, Cycle 0 to Cycle 3
FIGURE_4_1 = (
    ("1111111111111", "1111111100111", "111111001111", "1111110101111"),
    ("111111111110", "1111111100110", "111111001110", "111111010110"),
    ("111111111100", "111111100100", "111111001100", "1111111010100"),
    ("111111111101", "111111100101", "111111001101", "111111010101"),
    ("111111111001", "1111111100001", "1111111001001", "1111111010001"),
    ("111111111000", "111111100000", "111111001000", "111111010000"),
    ("1111111111010", "1111111100010", "111111001010", "111111010010"),
    ("111111111011", "111111100011", "111111001011", "1111111010011"),
    ("111111110011", "111111101011", "111111000011", "111111011011"),
    ("1111111110010", "111111101010", "111111000010", "111111011010"),
    ("111111110000", "111111101000", "111111000000", "111111011000"),
    ("111111110001", "111111101001", "1111111000001", "111111011001"),
    ("111111110101", "111111101101", "111111000101", "111111011101"),
    ("1111111110100", "111111101100", "111111000100", "111111011100"),
    ("111111110110", "1111111101110", "111111000110", "111111011110"),
    ("111111110111", "111111101111", "111111000111", "111111011111"),
)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TIME = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*")


# Input checks

def parse_time(text, option):
    """A time in seconds from a number with an optional prefix (100n, 1e-7, 1ms)."""
    found = TIME.fullmatch(str(text))
    if not found:
        raise RhipsError(f"{option} '{text}' is not a time (give seconds, such as 100n, 1e-7 or 1ms)")
    seconds = float(found.group(1)) * PREFIXES[found.group(2)]
    if not math.isfinite(seconds) or seconds < 0:
        raise RhipsError(f"{option} '{text}' must be a finite time of 0 s or more")
    return seconds


def parse_bits(text):
    try:
        number = int(str(text).strip())
    except ValueError:
        raise RhipsError(f"--bits '{text}' is not a whole number of bits") from None
    return gray.whole(number, "--bits", 1, MOST_BITS)


def check_range(t_min, t_max):
    if not t_max > t_min:
        raise RhipsError(f"--t-min {si(t_min, 's')} must lie below --t-max {si(t_max, 's')}")


# Equations

def step_length(t_min, t_max, bits):
    """Equation 4.2, T_step = (T_max - T_min) / 2^N."""
    check_range(t_min, t_max)
    return (t_max - t_min) / 2 ** gray.whole(bits, "bits", 1, MOST_BITS)


def dynamic_range(t_min, t_max):
    """Equation 4.1, in dB."""
    return 20 * math.log10(t_max / t_min)


def node_capacitance(current, time, swing=THESIS_SWING):
    return current * time / swing


def crossing_time(capacitance, current, swing=THESIS_SWING):
    """Equation 3.9 without dark current."""
    return capacitance * swing / current


# Counter words

def thesis_word(step):
    """The 12-bit word in the thesis's coding, the complement of the project's reflected code."""
    return format(~gray.word(step) & (gray.FRAME_STEPS - 1), "012b")


def thesis_step(printed):
    """The step of a word printed in the thesis's coding."""
    return gray.gray_decode(~int(printed, 2) & (gray.FRAME_STEPS - 1))


def step_at(time, step=THESIS_STEP):
    """The counter step during which a crossing at this time falls."""
    return math.floor(time / step + 1e-9)


def doubled_digit_removed(printed, word):
    """True when the printed word is the word with one digit of a run written twice."""
    return any(printed[index] == printed[index - 1] and printed[:index] + printed[index + 1:] == word
               for index in range(1, len(printed)))


def figure_check():
    """Count the Figure 4.1 entries that match the complement exactly and those that match with one doubled digit."""
    exact, doubled, wrong = 0, 0, []
    for row, printed_row in enumerate(FIGURE_4_1):
        for column, printed in enumerate(printed_row):
            step = column * gray.CYCLE_STEPS + row
            word = thesis_word(step)
            if printed == word:
                exact += 1
            elif doubled_digit_removed(printed, word):
                doubled += 1
            else:
                wrong.append((step, printed, word))
    return exact, doubled, wrong


@dataclass(frozen=True)
class Pixel:
    """What the two-stage write stores for one crossing."""
    label: str
    crossing: float
    step: int
    nibble: int
    cycle: int
    decoded: int

    @property
    def thesis_nibble(self):
        return format(~self.nibble & gray.NIBBLE, "04b")

    @property
    def word(self):
        return thesis_word(self.decoded)


def stored(label, crossing, counter_step=THESIS_STEP):
    """The nibble and R0 cycle of a crossing, read back through the project's decoder."""
    step = gray.whole(step_at(crossing, counter_step), "step of the crossing", 0, gray.FRAME_STEPS - 1)
    low, recorded = gray.nibble(step), gray.cycle(step)
    return Pixel(label, crossing, step, low, recorded, gray.decode_step(low, recorded))


# Formatting

def si(value, unit, digits=4):
    if value == 0:
        return f"0 {unit}"
    for prefix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9995:
            break
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def figure(crossing, stored_step, first=6, last=18, width=6):
    """A text timing diagram of the bus, COMP, WWL and CCLK from step first to step last."""
    columns = (last - first) * width

    def position(time):
        return round((time / STEP - first) * width)

    def level(high_from, high_to):
        return "".join("‾" if high_from <= column < high_to else "_" for column in range(columns))

    def edges(trace):
        return "".join("/" if index and trace[index - 1] == "_" and mark == "‾" else
                       "\\" if index and trace[index - 1] == "‾" and mark == "_" else mark
                       for index, mark in enumerate(trace))

    fire = position(crossing)
    ruler = "".join(f"{step:<{width}}" for step in range(first, last))
    bus = "".join(f"|{gray.nibble(step):04b}".ljust(width) for step in range(first, last))
    coded = "".join(f"|{~gray.nibble(step) & gray.NIBBLE:04b}".ljust(width) for step in range(first, last))
    cclk = position((gray.CYCLE_STEPS - 1) * STEP)
    marks = [" "] * columns
    marks[(stored_step - first) * width + 1] = "^"
    marks[fire] = "^"
    notes = " " * ((stored_step - first) * width + 1) + "A"
    notes = notes.ljust(fire) + "B"
    lines = [f"{'step (us)':<11}{ruler}",
            f"{'D[3:0]':<11}{bus}",
            f"{'thesis':<11}{coded}",
            f"{'COMP':<11}{edges(level(fire, columns))}",
            f"{'WWL':<11}{edges(level(0, fire))}",
            f"{'CCLK':<11}{edges(level(cclk, cclk + width))}",
            f"{'':<11}{''.join(marks)}",
            f"{'':<11}{notes}"]
    return ["```", *(line.rstrip() for line in lines), "```"]


# Report

def report(bits=DEFAULT_BITS, t_min=THESIS_T_MIN, t_max=THESIS_T_MAX, commit_name="unknown"):
    """The study as Markdown."""
    bits = tuple(gray.whole(count, "--bits", 1, MOST_BITS) for count in bits)
    check_range(t_min, t_max)
    frame = gray.FRAME_STEPS * STEP
    thesis_range = math.isclose(t_min, THESIS_T_MIN) and math.isclose(t_max, THESIS_T_MAX)
    given = "the thesis (Section 4.3)" if thesis_range else "given"
    ranges = [(t_min, t_max, given), (0.0, frame, "this design's frame")]

    # Step length
    step_rows = []
    for low, high, source in ranges:
        for count in bits:
            length = step_length(low, high, count)
            step_rows.append([source, si(low, "s"), si(high, "s"), count, si(length, "s"),
                              f"{THESIS_STEP / length:.3f}", f"{STEP / length:.3f}"])
    needed = math.ceil(math.log2((THESIS_T_MAX - THESIS_T_MIN) / THESIS_STEP))
    span = gray.FRAME_STEPS * THESIS_STEP

    # Range sentence
    bright = node_capacitance(THESIS_I_MAX, THESIS_T_MIN)
    dim = node_capacitance(THESIS_I_MIN, THESIS_T_MAX)
    implied = node_capacitance(EXAMPLE_CURRENT, EXAMPLE_CROSSING)
    range_rows = [
        ["bright end", si(THESIS_I_MAX, "A"), si(THESIS_T_MIN, "s"), si(bright, "F"),
         si(crossing_time(bright, THESIS_I_MIN), "s")],
        ["dim end", si(THESIS_I_MIN, "A"), si(THESIS_T_MAX, "s"), si(dim, "F"),
         si(crossing_time(dim, THESIS_I_MAX), "s")],
        ["300 pA example", si(EXAMPLE_CURRENT, "A"), si(EXAMPLE_CROSSING, "s"), si(implied, "F"), ""],
    ]
    current_ratio = THESIS_I_MAX / THESIS_I_MIN
    time_ratio = THESIS_T_MAX / THESIS_T_MIN

    # 300 pA example
    pixels = [stored("thesis's crossing", EXAMPLE_CROSSING),
              stored("bright-end capacitance", crossing_time(bright, EXAMPLE_CURRENT)),
              stored("dim-end capacitance", crossing_time(dim, EXAMPLE_CURRENT))]
    example = pixels[0]
    stated_step = thesis_step(EXAMPLE_WORD)
    stored_step = next(step for step in range(gray.CYCLE_STEPS)
                       if format(~gray.nibble(step) & gray.NIBBLE, "04b") == EXAMPLE_NIBBLE)
    stored_word = thesis_word(stored_step)
    example_rows = [["thesis, as stated", si(EXAMPLE_CROSSING, "s"), "not stated", EXAMPLE_NIBBLE,
                     f"1 (R0 at {si(EXAMPLE_R0_TIME, 's')})",
                     EXAMPLE_WORD, stated_step]]
    example_rows += [[pixel.label, si(pixel.crossing, "s"), pixel.step, pixel.thesis_nibble, pixel.cycle,
                      pixel.word, pixel.decoded] for pixel in pixels]
    exact, doubled, wrong = figure_check()
    if wrong:
        raise RhipsError(f"Figure 4.1 disagrees with the complemented code at step {wrong[0][0]}: "
                         f"printed {wrong[0][1]}, expected {wrong[0][2]}")
    word_rows = [[step, f"{gray.word(step):012b}", thesis_word(step),
                  FIGURE_4_1[step % gray.CYCLE_STEPS][step // gray.CYCLE_STEPS]]
                 for step in sorted({stored_step, example.step, stated_step})]

    # Differences
    difference_rows = [
        ["Step at 100 ns to 1 ms, 12 bits", si(THESIS_STEP, "s"),
         si(step_length(THESIS_T_MIN, THESIS_T_MAX, 12), "s"),
         f"Equation 4.2 gives the thesis's 1 us only at {needed} bits, because 2^12 steps of 1 us span "
         f"{si(span, 's')}, {span / THESIS_T_MAX:.1f} times the stated range."],
        ["Node capacitance", "not stated", f"{si(dim, 'F')} to {si(bright, 'F')}",
         f"The two ends of the range sentence imply capacitances a factor of "
         f"{bright / dim:.0f} apart, and the example implies {si(implied, 'F')}."],
        ["300 pA crossing", si(EXAMPLE_CROSSING, "s"),
         f"{si(pixels[2].crossing, 's')} to {si(pixels[1].crossing, 's')}",
         "The crossing scales with the capacitance, which the thesis leaves open, so only the bracket can "
         f"be recomputed. The stated time lies inside it and needs {si(implied, 'F')}."],
        ["Step of the crossing", f"{stored_step} (from the nibble {EXAMPLE_NIBBLE})", f"{example.step}",
         f"The stored nibble belongs to step {stored_step} ({stored_step} to {stored_step + 1} us), "
         f"{example.step - stored_step} steps before the step that holds 11.79 us, and the text does not say "
         "when its counter starts."],
        ["Low nibble (thesis coding)", EXAMPLE_NIBBLE, example.thesis_nibble,
         f"The bus carries {example.thesis_nibble} during step {example.step}, so the difference follows "
         "from the step above."],
        ["Cycle", "1", f"{example.cycle}",
         "R0 is written by the CCLK pulse that closes cycle 0 (15 to 16 us, which holds 15.5 us), "
         "and this design records that cycle where the thesis names the cycle in which R0 is read."],
        ["12-bit word", EXAMPLE_WORD, example.word,
         f"The stated word is step {stated_step} of Figure 4.1 (Cycle 1, row {stated_step % 16 + 1}), "
         f"its nibble joined to the upper byte {EXAMPLE_UPPER} of the next cycle. "
         f"The stored nibble with cycle 0 gives {stored_word} (step {stored_step})."],
    ]

    lines = ["# Thesis study", "",
             f"Written by `rhips study` on commit {commit_name}.", "",
             "This design counts 4096 steps of 1 us with a 12-bit reflected Gray code (`STEP` in "
             "`rhips/stimulus.py`), and each pixel stores the low nibble of the word and its cycle in R0. "
             "The step, the counter length and the two-stage write follow Chapter 4 of the thesis "
             "\"CMOS Digital Pixel Sensors with In-Pixel Analog-to-Digital Conversion\". This page recomputes "
             "the thesis's Equation 4.2 and its 300 pA example from the thesis's own figures and sets each "
             "result beside the thesis's stated value and this design. The results are reported, not judged, "
             "and every difference is explained below.", "",
             "You can regenerate the page with `make study`. `rhips study --bits N` (repeatable), "
             "`--t-min` and `--t-max` (seconds, such as 100n or 1m) change the first table, and a "
             "malformed or out-of-range value is refused with nothing written.", "",
             "## Step length", "",
             "Equation 4.2 of the thesis (Section 4.1) gives the counter step as T_step = (T_max - T_min) / 2^N. "
             f"Section 4.3 sets the range to {si(THESIS_T_MIN, 's')} to {si(THESIS_T_MAX, 's')} "
             f"({dynamic_range(THESIS_T_MIN, THESIS_T_MAX):.0f} dB by Equation 4.1) and the step to "
             f"{si(THESIS_STEP, 's')}. The last two columns give the thesis's step and this design's step in "
             "units of the recomputed one.", "",
             *table(["Range from", "T_min", "T_max", "N", "T_step (Eq. 4.2)", "Thesis's 1 us in T_step",
                     "Design's 1 us in T_step"], step_rows), "",
             f"The thesis's 1 us step is Equation 4.2 at {needed} bits rounded up, not at the 12 bits of its "
             f"counter. A 12-bit counter of 1 us steps runs for {si(span, 's')}, which is also this design's "
             "frame, so the design keeps the thesis's step and counter and takes the longer range that they give.",
             "",
             "## Range and node capacitance", "",
             "Section 4.3 states that the target range is \"from 100 nA to 1 pA, corresponding to 100 ns to "
             "1 ms of the integration time\". The thesis gives no node capacitance for its Chapter 4 pixel. "
             f"Its swing is VDD - VREF = {THESIS_VDD:g} - {THESIS_VREF:g} = {THESIS_SWING:.1f} V, from the "
             f"{THESIS_VDD:g} V process and the {THESIS_VREF:g} V reference of Section 4.3. The table solves "
             "t = C dV / I (Equation 3.9 without dark current) for the capacitance at each end, and gives the "
             "time at which the other end of the current range would cross with that capacitance.", "",
             *table(["Point", "Current", "Time", "C = I t / dV", "Other end crosses at"], range_rows), "",
             f"The current range spans 10^{math.log10(current_ratio):.0f} ({20 * math.log10(current_ratio):.0f} dB) "
             f"and the time range 10^{math.log10(time_ratio):.0f} ({20 * math.log10(time_ratio):.0f} dB), "
             "so no single node capacitance agrees with both. With the bright end's capacitance a 1 pA "
             "pixel crosses only at "
             f"{si(crossing_time(bright, THESIS_I_MIN), 's')}, and with the dim end's a 100 nA pixel crosses "
             f"at {si(crossing_time(dim, THESIS_I_MAX), 's')}. The stated crossing of the 300 pA example "
             "includes the comparator delay, so the capacitance that it implies is an upper bound.", "",
             "## The 300 pA example", "",
             "Section 4.4 drives the pixel with 300 pA. The comparator flips at 11.79 us, the memory stores "
             "0011, R0 switches at \"Cycle 1 (15.5 us)\", and the result is 111111100011. Each row below "
             "takes a crossing time, finds the step that holds it at the thesis's 1 us step, and stores the low "
             "nibble and the R0 cycle as this design does (`rhips.gray`). The decoded step comes from the "
             "project's decoder, and the word is written in the thesis's coding.", "",
             *table(["Case", "Crossing", "Step", "Nibble (thesis coding)", "Cycle recorded",
                     "Word (thesis coding)", "Decoded step"], example_rows), "",
             *figure(EXAMPLE_CROSSING, stored_step), "",
             f"Figure 1. The bus around the example, drawn as text by `rhips study` from `rhips.gray` with the "
             "1 us step of `rhips.stimulus`. D[3:0] is this design's nibble and the row below it the thesis's "
             f"coding. COMP rises at the stated 11.79 us (B), and A marks step {stored_step}, the only step of "
             f"cycle 0 whose nibble is the stored {EXAMPLE_NIBBLE}. CCLK is high during step 15.", "",
             "## Counter coding", "",
             "The thesis prints its counter as the bitwise complement of this design's reflected code, starting "
             f"from all ones. Against Figure 4.1 (steps 0 to 63), {exact} printed words match the complement "
             f"exactly. The other {doubled} are printed with 13 digits, and each matches once one digit of a "
             "run is removed, which the text conversion doubled. The words that the example involves are:", "",
             *table(["Step", "This design", "Thesis coding", "Printed in Figure 4.1"], word_rows), "",
             "## Differences", "",
             *table(["Quantity", "Thesis", "Recomputed", "Reason"], difference_rows), ""]
    return "\n".join(lines)


def run(out, bits=None, t_min="100n", t_max="1m"):
    """Check the options, write the study and return its text."""
    from rhips.models.check import commit

    counts = tuple(parse_bits(count) for count in bits) if bits else DEFAULT_BITS
    low, high = parse_time(t_min, "--t-min"), parse_time(t_max, "--t-max")
    check_range(low, high)
    text = report(counts, low, high, commit())
    write_atomic(out, text)
    return text
