import bisect
import math
import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "tools" / "measure.tcl"
POST = ROOT / "benches" / "osc_post.tcl"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 0.6
ENABLED = 0.05
EDGE = 2e-9
STOP = 1.8
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


# waveforms

def square(edges, stop, high_first=False):
    # full swing, crossing vdd/2 at the given times
    level = VDD if high_first else 0.0
    points = [(0.0, level)]
    for time in edges:
        points.append((time - EDGE / 2, level))
        level = VDD - level
        points.append((time + EDGE / 2, level))
    points.append((stop, level))
    return points


def pulses(base, height, starts, width, rise, fall, stop):
    # each pulse has an area of height * (width + (rise + fall) / 2)
    points = [(0.0, base)]
    for start in starts:
        points += [(start, base), (start + rise, base + height),
                   (start + rise + width, base + height), (start + rise + width + fall, base)]
    points.append((stop, base))
    return points


def sample(points, times):
    keys = [time for time, _ in points]
    values = []
    for time in times:
        index = bisect.bisect_right(keys, time) - 1
        index = min(max(index, 0), len(points) - 2)
        (start, first), (end, second) = points[index], points[index + 1]
        if end == start:
            values.append(second)
        else:
            values.append(first + (second - first) * (time - start) / (end - start))
    return values


def grid(shapes, stop, step):
    times = {round(index * step, 15) for index in range(int(stop / step) + 1)}
    for points in shapes:
        times.update(time for time, _ in points)
    return sorted(time for time in times if 0.0 <= time <= stop)


def oscillator(period, duty, cycles, first=0.6, first_high=0.45, stop=None):
    # edge 1 comes first periods after enable and stays high first_high periods, then
    # full cycles follow (a count, or as many as fit before stop) and one more rise
    rise = ENABLED + first * period
    fall = rise + first_high * period
    edges = [rise, fall]
    while True:
        rise = fall + (1 - duty) * period
        fall = rise + duty * period
        if (stop is None and len(edges) >= 2 * cycles + 2) or (stop is not None and fall > stop):
            break
        edges += [rise, fall]
    edges.append(rise)
    return edges


def enable_shape(stop):
    return [(0.0, 0.0), (ENABLED - 0.5e-3, 0.0), (ENABLED + 0.5e-3, VDD), (stop, VDD)]


def supply_shape(base, edges, stop, high_first=False):
    # a 2 nA pulse at every rise, with a slow fall so that only a trapezoidal
    # mean is exact, and negative as ngspice reads a supply
    rises = edges[1::2] if high_first else edges[0::2]
    return [(time, -value) for time, value in pulses(base, 2e-9, rises, 1e-3, 1e-6, 5e-3, stop)]


def expected_current(base, period):
    return 1e12 * (base + 2e-9 * (1e-3 + (1e-6 + 5e-3) / 2) / period)


# raw files

def header(names, points, form, title="rastik measure test"):
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if form == "binary" else "Values:")
    return lines


def body(columns, form):
    rows = list(zip(*columns))
    if form == "binary":
        return b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    text = []
    for index, row in enumerate(rows):
        text.append(f" {index}\t{row[0]:.15e}")
        text += [f"\t{value:.15e}" for value in row[1:]]
        text.append("")
    return ("\n".join(text) + "\n").encode()


def write_raw(path, names, columns, form="binary", lines=None):
    lines = lines or header(names, len(columns[0]), form)
    path.write_bytes(("\n".join(lines) + "\n").encode() + body(columns, form))
    return path


def trace(shapes, stop, step):
    for points in shapes:
        assert points == sorted(points) and points[-1][0] == stop
    times = grid(shapes, stop, step)
    return [times] + [sample(points, times) for points in shapes]


def single(tmp_path, form="binary", edges=None, stop=STOP, high_first=False, supply_name="i(vdd_low)",
           out_name="v(out_low)", base=80e-12, name="single.raw"):
    period = 0.237
    edges = oscillator(period, 0.37, 5) if edges is None else edges
    shapes = [enable_shape(stop), square(edges, stop, high_first), supply_shape(base, edges, stop, high_first)]
    columns = trace(shapes, stop, period / 13)
    return write_raw(tmp_path / name, ["time", "v(enable)", out_name, supply_name], columns, form)


# running the tools

def run(arguments, environment=None):
    done = subprocess.run(["tclsh", *map(str, arguments)], capture_output=True, text=True, timeout=60,
                          env=None if environment is None else os.environ | environment)
    figures = []
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line: {line!r}"
        figures.append((match[1], float(match[2])))
    return done.returncode, figures, done.stderr


def measure(path, *more, out="v(out_low)", supply="i(vdd_low)"):
    return run([MEASURE, path, "--vdd", VDD, "--out", out, "--supply", supply, "--enable", "v(enable)", *more])


def assert_fails(result, cycles=None):
    code, figures, errors = result
    assert code != 0
    assert errors.strip()
    assert figures == ([] if cycles is None else [("full_cycles", cycles)])


def expected_single(period=0.237, duty=0.37, base=80e-12):
    return [("full_cycles", 5), ("period_s", period), ("freq_hz", 1 / period), ("duty_pct", 100 * duty),
            ("first_edge_periods", 0.6), ("second_edge_periods", 1.05), ("idd_pa", expected_current(base, period)),
            ("cycle_spread_pct", 0.0)]


def assert_figures(figures, expected):
    assert [name for name, _ in figures] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(figures, expected):
        assert value == pytest.approx(answer, rel=1e-6, abs=1e-9), name


# known answers

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_square_wave_known_answer(tmp_path, form):
    code, figures, errors = measure(single(tmp_path, form))
    assert code == 0, errors
    assert_figures(figures, expected_single())


def test_suffix_names_every_figure(tmp_path):
    code, figures, errors = measure(single(tmp_path), "--suffix", "_low")
    assert code == 0, errors
    assert_figures(figures, [(name + "_low", value) for name, value in expected_single()])


def test_edges_before_enable_ignored(tmp_path):
    edges = [0.01, 0.02, 0.03, 0.035] + oscillator(0.237, 0.37, 5)
    code, figures, errors = measure(single(tmp_path, edges=edges))
    assert code == 0, errors
    assert_figures(figures, expected_single())


def test_output_high_at_enable_falls_first(tmp_path):
    # the fall before edge 1 is skipped, so the answers do not change
    edges = [ENABLED + 0.2 * 0.237] + oscillator(0.237, 0.37, 5)
    code, figures, errors = measure(single(tmp_path, edges=edges, high_first=True))
    assert code == 0, errors
    assert_figures(figures, expected_single())


def test_ringing_makes_no_extra_edges(tmp_path):
    period, stop = 0.237, STOP
    edges = oscillator(period, 0.37, 5)
    points = square(edges, stop)
    ringing = []
    for index, time in enumerate(edges):
        wiggle = 0.45 * VDD if index % 2 == 0 else 0.55 * VDD
        settled = VDD if index % 2 == 0 else 0.0
        ringing += [(time + 1e-6, settled), (time + 2e-6, wiggle), (time + 3e-6, settled)]
    points = sorted(points + ringing)
    shapes = [enable_shape(stop), points, supply_shape(80e-12, edges, stop)]
    path = write_raw(tmp_path / "ringing.raw", ["time", "v(enable)", "v(out_low)", "i(vdd_low)"],
                     trace(shapes, stop, period / 13))
    code, figures, errors = measure(path)
    assert code == 0, errors
    assert_figures(figures, expected_single())


def test_branch_name_and_case(tmp_path):
    path = single(tmp_path, supply_name="vdd_low#branch", out_name="V(OUT_LOW)")
    code, figures, errors = measure(path)
    assert code == 0, errors
    assert_figures(figures, expected_single())


def test_four_cycles_pass_three_fail(tmp_path):
    four = single(tmp_path, edges=oscillator(0.237, 0.37, 4), name="four.raw")
    code, figures, errors = measure(four)
    assert code == 0, errors
    assert figures[0] == ("full_cycles", 4)
    three = single(tmp_path, edges=oscillator(0.237, 0.37, 3), name="three.raw")
    assert_fails(measure(three), cycles=3)


@pytest.mark.parametrize("cycle", [1, 4])
def test_extra_pulse_spreads_the_cycles(tmp_path, cycle):
    # a pulse 0.2 to 0.3 periods after a fall splits that cycle into 0.3 and 0.7 periods, so
    # six cycles share five periods and the spread is 0.7 of a mean of 5/6 period
    period = 0.237
    edges = oscillator(period, 0.37, 5)
    fall = edges[2 * cycle - 1]
    edges = sorted(edges + [fall + 0.2 * period, fall + 0.3 * period])
    code, figures, errors = measure(single(tmp_path, edges=edges))
    assert code == 0, errors
    values = dict(figures)
    assert values["full_cycles"] == 6
    assert values["cycle_spread_pct"] == pytest.approx(100 * 0.7 * 6 / 5, rel=1e-6)


def tcl(tmp_path, body):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {{{MEASURE}}}\n{body}\n")
    return subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("coarse, fine, answer", [(1.02, 1.0, 2.0), (1.0, 1.02, 100 * 0.02 / 1.02)])
def test_step_change_known_answer(tmp_path, coarse, fine, answer):
    done = tcl(tmp_path, f"puts [measure::step_change {coarse} {fine}]")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(answer, rel=1e-9)


@pytest.mark.parametrize("coarse, fine", [(0, 1.0), (1.0, -1.0), ("nan", 1.0), ("x", 1.0), (1.0, "")])
def test_step_change_bad_figure_fails(tmp_path, coarse, fine):
    done = tcl(tmp_path, f"puts [measure::step_change {{{coarse}}} {{{fine}}}]")
    assert done.returncode != 0
    assert "positive figures" in done.stderr


def test_library_can_be_sourced(tmp_path):
    script = tmp_path / "edges.tcl"
    script.write_text(f"source {{{MEASURE}}}\n"
                      "puts [measure::edges {0 1 2 3 4} {0 0.6 0.25 0.6 0} 0.6]\n")
    done = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["0.5", "rise", "3.5", "fall"]


# osc bench post script

def osc_raw(folder, low_base, high_base, high_flat=False, names=None):
    stop, low_period, high_period = STOP, 0.237, 0.237 / 8.2
    low = oscillator(low_period, 0.37, 5)
    high = [] if high_flat else oscillator(high_period, 0.45, 0, first=0.8, first_high=0.3, stop=stop - high_period)
    for range_name, edges, base in (("low", low, low_base), ("high", high, high_base)):
        shapes = [enable_shape(stop), square(edges, stop), supply_shape(base, edges, stop)]
        (folder / range_name).mkdir(parents=True, exist_ok=True)
        columns = ["time", "v(enable)", "v(out)", "i(vdd_macro)"]
        if range_name == "high" and names:
            columns = names
        write_raw(folder / range_name / "point.raw", columns, trace(shapes, stop, high_period / 7))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}


def high_cycles():
    high_period = 0.237 / 8.2
    return (len(oscillator(high_period, 0.45, 0, first=0.8, first_high=0.3, stop=STOP - high_period)) - 3) // 2


@pytest.mark.parametrize("low_base, high_base", [(200e-12, 60e-12), (60e-12, 200e-12)])
def test_post_both_ranges(tmp_path, low_base, high_base):
    low_period, high_period = 0.237, 0.237 / 8.2
    code, figures, errors = run([POST], osc_raw(tmp_path / "run", low_base, high_base))
    assert code == 0, errors
    low_current = expected_current(low_base, low_period)
    high_current = expected_current(high_base, high_period)
    assert low_current != pytest.approx(high_current, rel=0.01)
    assert_figures(figures, [
        ("full_cycles", 5), ("full_cycles", high_cycles()),
        ("freq_low_hz", 1 / low_period), ("freq_high_hz", 1 / high_period), ("range_ratio", 8.2),
        ("duty_pct", 37), ("duty_pct", 45),
        ("first_edge_periods", 0.6), ("first_edge_periods", 0.8),
        ("second_edge_periods", 1.05), ("second_edge_periods", 1.1),
        ("idd_low_pa", low_current), ("idd_high_pa", high_current),
        ("idd_worst_pa", max(low_current, high_current)),
        ("idd_disabled_pa", 1e12 * low_base), ("idd_disabled_pa", 1e12 * high_base)])


def test_post_fails_when_one_range_fails(tmp_path):
    code, figures, errors = run([POST], osc_raw(tmp_path / "run", 80e-12, 80e-12, high_flat=True))
    assert code != 0
    assert errors.strip()
    assert figures == [("full_cycles", 5), ("full_cycles", 0)]


def test_post_fails_on_missing_vector(tmp_path):
    names = ["time", "v(enable)", "v(out)", "i(vdd_other)"]
    assert_fails(run([POST], osc_raw(tmp_path / "run", 80e-12, 80e-12, names=names)), cycles=5)


def test_post_fails_without_raw_file(tmp_path):
    assert_fails(run([POST], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}))


# traces that must fail

def test_flat_trace_fails(tmp_path):
    assert_fails(measure(single(tmp_path, edges=[])), cycles=0)


def test_two_edges_fail(tmp_path):
    edges = [ENABLED + 0.1, ENABLED + 0.2]
    assert_fails(measure(single(tmp_path, edges=edges)), cycles=0)


def test_enable_never_rising_fails(tmp_path):
    stop, period = STOP, 0.237
    edges = oscillator(period, 0.37, 5)
    shapes = [[(0.0, 0.0), (stop, 0.0)], square(edges, stop), supply_shape(80e-12, edges, stop)]
    path = write_raw(tmp_path / "low.raw", ["time", "v(enable)", "v(out_low)", "i(vdd_low)"],
                     trace(shapes, stop, period / 13))
    assert_fails(measure(path))


def test_missing_vector_fails(tmp_path):
    assert_fails(measure(single(tmp_path), out="v(out_high)"))


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_truncated_file_fails(tmp_path, form):
    path = single(tmp_path, form)
    data = path.read_bytes()
    cut = 100 if form == "binary" else data.rindex(b"\n ", 0, len(data) - 2)
    path.write_bytes(data[:-cut] if form == "binary" else data[:cut + 1])
    assert_fails(measure(path))


def test_garbled_header_case_fails(tmp_path):
    good = single(tmp_path)
    data = good.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    points = re.search(rb"No. Points: (\d+)", data)[1].decode()
    text = (CASES / "garbled_header.txt").read_text().replace("@POINTS@", points)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(text.encode() + data[start:])
    assert_fails(measure(garbled))
    # the same header with the one bad line mended is read
    mended = tmp_path / "mended.raw"
    mended.write_bytes(text.replace("No. Variab1es 4", "No. Variables: 4").encode() + data[start:])
    assert measure(mended)[0] == 0


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("No. Points")],
    lambda lines: [line.replace("No. Points: ", "No. Points: x") for line in lines],
    lambda lines: [line.replace("\t2\tv(out_low)", "\t7\tv(out_low)") for line in lines],
    lambda lines: [line.replace("Binary:", "Data:") for line in lines],
    lambda lines: lines[1:],
    lambda lines: [line.replace("Flags: real", "Flags: complex") for line in lines],
], ids=["no_points_line", "points_not_number", "variable_index", "no_binary_line", "no_title", "complex"])
def test_garbled_header_fails(tmp_path, change):
    path = single(tmp_path)
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:start].decode().splitlines()
    path.write_bytes(("\n".join(change(lines)) + "\n").encode() + data[start:])
    assert_fails(measure(path))


def poison(tmp_path, form, column, value):
    path = single(tmp_path, form)
    data = path.read_bytes()
    marker = b"Binary:\n" if form == "binary" else b"Values:\n"
    start = data.index(marker) + len(marker)
    head, rows = data[:start], data[start:]
    if form == "binary":
        offset = (40 * 4 + column) * 8
        rows = rows[:offset] + struct.pack("<d", value) + rows[offset + 8:]
    else:
        blocks = rows.decode().split("\n\n")
        lines = blocks[40].split("\n")
        lines[column] = f"\t{value}" if column else f" 40\t{value}"
        blocks[40] = "\n".join(lines)
        rows = "\n\n".join(blocks).encode()
    path.write_bytes(head + rows)
    return path


@pytest.mark.parametrize("form, column, value", [
    ("binary", 2, math.nan), ("binary", 3, math.inf), ("ascii", 2, "nan"), ("ascii", 3, "1.0e-12x")])
def test_bad_value_fails(tmp_path, form, column, value):
    assert_fails(measure(poison(tmp_path, form, column, value)))


def test_time_running_backwards_fails(tmp_path):
    assert_fails(measure(poison(tmp_path, "binary", 0, 0.01)))


def test_bad_command_line_fails(tmp_path):
    path = single(tmp_path)
    assert_fails(run([MEASURE, path, "--out", "v(out_low)", "--supply", "i(vdd_low)", "--enable", "v(enable)"]))
    assert_fails(run([MEASURE, path, "--vdd", "nan", "--out", "v(out_low)", "--supply", "i(vdd_low)",
                      "--enable", "v(enable)"]))


# loop delay of one toggle

TRIP = 0.3


def toggle_traces(step=1e-4, stop=1.4):
    # the node falls through the trip at 0.1 s and again at 1.3 s, is kicked up as its own gate
    # falls at 1.31 s, and falls through the trip once more; the other gate rises at 1.315 s
    node = [(0.0, 0.35), (0.2, 0.25), (0.3, 0.40), (1.31, 0.299), (1.3102, 0.35), (stop, 0.25)]
    own = [(0.0, VDD), (1.3099, VDD), (1.3101, 0.0), (stop, 0.0)]
    other = [(0.0, 0.0), (1.3149, 0.0), (1.3151, VDD), (stop, VDD)]
    times = grid([node, own, other], stop, step)
    return times, sample(node, times), sample(own, times), sample(other, times)


def loop_delay(tmp_path, times, node, own, other, trip=TRIP, start=0.25):
    script = tmp_path / "loop_delay.tcl"
    lists = " ".join("{" + " ".join(repr(value) for value in values) + "}" for values in (times, node, own, other))
    script.write_text(f"source {{{MEASURE}}}\n"
                      f"set result [measure::loop_delay {lists} {trip} {VDD / 2} {start}]\n"
                      "puts \"[dict get $result cross] [dict get $result delay]\"\n")
    done = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.split(), done.stderr


def test_loop_delay_known_answer(tmp_path):
    code, words, errors = loop_delay(tmp_path, *toggle_traces())
    assert code == 0, errors
    cross, delay = (float(word) for word in words)
    assert cross == pytest.approx(1.3, abs=1e-9)
    assert delay == pytest.approx(0.015, abs=1e-9)


def test_loop_delay_swapped_gates_fail(tmp_path):
    times, node, own, other = toggle_traces()
    code, words, errors = loop_delay(tmp_path, times, node, other, own)
    assert code != 0 and not words and "own gate" in errors


def test_loop_delay_kick_is_no_trip(tmp_path):
    # under 0.299 V the node crosses only after its own gate has fallen, so the crossing is
    # carried on from its fall of 0.1 V/s before the toggle: 0.29 V at 1.40 s, not the kicked
    # crossing near 1.364 s
    code, words, errors = loop_delay(tmp_path, *toggle_traces(), trip=0.29)
    assert code == 0, errors
    cross, delay = (float(word) for word in words)
    assert cross == pytest.approx(1.40, abs=1e-3)
    assert delay == pytest.approx(1.315 - 1.40, abs=1e-3)


def test_loop_delay_turn_without_fall_fails(tmp_path):
    # a node that only rises before its own gate falls has no slope to carry on
    times, node, own, other = toggle_traces()
    flat = [0.40] * len(times)
    code, words, errors = loop_delay(tmp_path, times, flat, own, other, trip=0.29)
    assert code != 0 and not words and "without 20 mV of fall" in errors


def test_loop_delay_other_gate_never_rising_fails(tmp_path):
    times, node, own, _ = toggle_traces()
    code, words, errors = loop_delay(tmp_path, times, node, own, [0.0] * len(times))
    assert code != 0 and not words and "other gate" in errors


def test_loop_delay_short_trace_fails(tmp_path):
    times, node, own, other = toggle_traces()
    code, words, errors = loop_delay(tmp_path, times, node[:-1], own, other)
    assert code != 0 and not words and errors.strip()


# spread of the period equation's terms over a mismatch run

TERMS = ROOT / "tools" / "mismatch_terms.tcl"


def terms(folder):
    done = subprocess.run(["tclsh", TERMS, folder], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def test_mismatch_terms_known_answer():
    # three samples: two give a period, one has a held level under its trip
    code, out, errors = terms(CASES / "mismatch_terms")
    assert code == 0, errors
    assert "3 samples: 2 give a period, 1 have a held level under their own trip, 0 stall" in out
    assert "1 of the delays are carried on" in out
    assert re.search(r"I_DLS\s+mean\s+2\.0000 pA\s+sigma/mean 0\.316", out)
    assert re.search(r"delay\s+mean\s+20\.0000 ms\s+sigma 8\.16 ms, over the mean half-period 0\.008", out)
    assert re.search(r"period\s+mean\s+2\.0000 s\s+sigma/mean 0\.707", out)


def test_mismatch_terms_empty_folder_fails(tmp_path):
    code, out, errors = terms(tmp_path)
    assert code != 0 and "no sample's command.log" in errors


def copy_cases(tmp_path):
    for log in (CASES / "mismatch_terms").glob("*/command.log"):
        target = tmp_path / log.parent.name
        target.mkdir()
        (target / "command.log").write_text(log.read_text())
    return tmp_path


@pytest.mark.parametrize("sample, old, new, message", [
    ("typical_sample_1", "idls_a_pa = 1.0", "idls_a_pa = one", "unparsed line"),
    ("typical_sample_3", "cab_low_pf = 3.0\n", "", "holds no cab_low_pf"),
    ("typical_sample_3", "Error: held level not above the trip level, dV_a = -0.02 V and dV_b = 0.08 V\n", "",
     "neither a period nor an error"),
])
def test_mismatch_terms_broken_log_fails(tmp_path, sample, old, new, message):
    folder = copy_cases(tmp_path)
    log = folder / sample / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    code, out, errors = terms(folder)
    assert code != 0 and message in errors


# discharge current over a swing, from the falling and the rising ramp of a forced node

SWING_FALL = 1.0
SWING_RISE = 6.0
SWING_RAMP = 4.0
SWING_TOP = 0.7
SWING_BOTTOM = 0.1
CURRENT = 1.3e-12
SCALE = 0.1
CAPACITIVE = 0.5e-12


def footer_current(level):
    return CURRENT * math.exp(level / SCALE)


def ramp_traces(step=1e-3, stop=10.5, lag=0.0):
    # the node follows the ramps, the source carries the footer current and a capacitive
    # current of one sign while the node falls and of the other while it rises
    node = [(0.0, SWING_TOP), (SWING_FALL, SWING_TOP), (SWING_FALL + SWING_RAMP, SWING_BOTTOM),
            (SWING_RISE, SWING_BOTTOM), (SWING_RISE + SWING_RAMP, SWING_TOP), (stop, SWING_TOP)]
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    levels = sample(node, [time - lag for time in times])
    force = []
    for time, level in zip(times, levels):
        if SWING_FALL < time < SWING_FALL + SWING_RAMP:
            capacitive = CAPACITIVE
        elif SWING_RISE < time < SWING_RISE + SWING_RAMP:
            capacitive = -CAPACITIVE
        else:
            capacitive = 0.0
        force.append(-footer_current(level) + capacitive)
    return times, levels, force


def swing_current(tmp_path, times, node, force, low=0.25, high=0.45, fall=SWING_FALL, rise=SWING_RISE):
    script = tmp_path / "swing_current.tcl"
    lists = " ".join("{" + " ".join(repr(value) for value in values) + "}" for values in (times, node, force))
    script.write_text(f"source {{{MEASURE}}}\n"
                      f"puts [measure::swing_current {lists} {fall} {rise} {SWING_RAMP} {SWING_TOP} "
                      f"{SWING_BOTTOM} {low} {high}]\n")
    done = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.split(), done.stderr


def test_swing_current_known_answer(tmp_path):
    # harmonic mean of I0 exp(v / V1) over low to high
    low, high = 0.25, 0.45
    expected = CURRENT * (high - low) / SCALE / (math.exp(-low / SCALE) - math.exp(-high / SCALE))
    code, words, errors = swing_current(tmp_path, *ramp_traces(), low=low, high=high)
    assert code == 0, errors
    assert float(words[0]) == pytest.approx(expected, rel=1e-3)
    assert float(words[0]) > 1.5 * footer_current(low)


def test_swing_current_swapped_ramps_fail(tmp_path):
    code, words, errors = swing_current(tmp_path, *ramp_traces(), fall=SWING_RISE, rise=SWING_FALL)
    assert code != 0
    assert "ramp" in errors


def test_swing_current_lagging_node_fails(tmp_path):
    code, words, errors = swing_current(tmp_path, *ramp_traces(lag=0.1))
    assert code != 0
    assert "the node sits at" in errors


def test_swing_current_wrong_sign_fails(tmp_path):
    times, node, force = ramp_traces()
    code, words, errors = swing_current(tmp_path, times, node, [-value for value in force])
    assert code != 0
    assert "not positive" in errors


def test_swing_current_short_trace_fails(tmp_path):
    times, node, force = ramp_traces(stop=8.0)
    code, words, errors = swing_current(tmp_path, times, node, force)
    assert code != 0
    assert "does not hold both ramps" in errors


def test_swing_current_swing_outside_ramps_fails(tmp_path):
    code, words, errors = swing_current(tmp_path, *ramp_traces(), high=0.75)
    assert code != 0
    assert "not within the ramps" in errors
