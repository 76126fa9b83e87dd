import argparse
import math
import pathlib
import re
import shlex
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy

SCRIPT = "doc/plots.py"
CONFIG = pathlib.Path("signoff/jamdel.toml")

CLOCK = 1 / 4.096e6
FRAME_CLOCKS = 214
SLOT_CLOCKS = 64
GAIN = 8
PHASES = {"autozero": "tab:purple", "writeback": "tab:green", "restore": "tab:red", "amplify": "tab:gray"}
RIPPLE_PHASES = ["0", "90", "180", "270"]

# defaults of meas/settle.tcl and meas/droop.tcl, for options the post lines leave out
SETTLE_TOLERANCE = 0.002
SETTLE_AVERAGE = 100e-9
DROOP_HOLD = 500e-6

CORNER_COLORS = {"tt": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange"}

pyplot.rcParams.update({
    "font.size": 9,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "legend.frameon": False,
    "lines.linewidth": 1.3,
})


class InputError(Exception):
    pass


class Record:
    def __init__(self, path, title, date, vectors):
        self.path = path
        self.title = title
        self.date = date
        self.vectors = vectors
        self.corner = ""

    def vector(self, name):
        for candidate in (name, f"v({name})"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        raise InputError(f"{self.path}: no vector {name} (holds {', '.join(self.vectors)})")

    def conditions(self):
        found = re.match(r"\*?\s*run at \S+, ([-+.0-9eE]+) v, ([-+.0-9eE]+) c", self.title, re.I)
        if not found:
            raise InputError(f"{self.path}: title '{self.title}' gives no supply and temperature")
        return float(found.group(1)), float(found.group(2))

    def label(self):
        vdd, temp = self.conditions()
        return f"{self.corner}, {vdd:g} V, {temp:g} °C"


# ngspice raw records

def read_raw(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    content = path.read_bytes()

    header = {}
    names = []
    listing = False
    position = 0
    layout = None
    while layout is None:
        newline = content.find(b"\n", position)
        if newline < 0:
            raise InputError(f"{path}: garbled header, no Binary: or Values: line")
        line = content[position:newline].decode("latin-1").rstrip("\r")
        position = newline + 1
        marker = re.match(r"^(Binary|Values):\s*$", line)
        entry = re.match(r"^\s+(\d+)\s+(\S+)", line)
        if marker:
            layout = marker.group(1).lower()
        elif listing and entry:
            if int(entry.group(1)) != len(names):
                raise InputError(f"{path}: garbled header, variable {entry.group(1)} out of order")
            names.append(entry.group(2))
        elif re.match(r"^Variables:\s*$", line):
            listing = True
        elif found := re.match(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$", line):
            listing = False
            header[found.group(1)] = found.group(2).strip()
        elif line.strip():
            raise InputError(f"{path}: garbled header line '{line[:40]}'")

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise InputError(f"{path}: garbled header, no '{key}:' line")
    flags = header["Flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise InputError(f"{path}: flags '{header['Flags']}', only real transient records are read")
    if not (header["No. Variables"].isdigit() and header["No. Points"].isdigit()):
        raise InputError(f"{path}: garbled header, variable or point count is not an integer")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    if count != len(names) or points < 2:
        raise InputError(f"{path}: garbled header, {len(names)} variables listed, {count} declared, {points} points")
    if names[0].lower() != "time":
        raise InputError(f"{path}: not a transient record, first variable is {names[0]}")

    if layout == "binary":
        available = (len(content) - position) // (8 * count)
        if available < points:
            raise InputError(f"{path}: truncated, binary block holds {available} of {points} points")
        values = numpy.frombuffer(content, dtype="<f8", count=points * count, offset=position)
    else:
        tokens = content[position:].decode("latin-1").split()
        if len(tokens) < points * (count + 1):
            raise InputError(f"{path}: truncated, holds {len(tokens) // (count + 1)} of {points} points")
        try:
            table = numpy.array(tokens[:points * (count + 1)], dtype=float).reshape(points, count + 1)
        except ValueError as error:
            raise InputError(f"{path}: garbled data, {error}") from None
        if not numpy.array_equal(table[:, 0], numpy.arange(points)):
            raise InputError(f"{path}: garbled data, points are not numbered in order")
        values = table[:, 1:]

    columns = values.reshape(points, count).T.copy()
    if not numpy.all(numpy.isfinite(columns)):
        raise InputError(f"{path}: non-finite value")
    if numpy.any(numpy.diff(columns[0]) < 0):
        raise InputError(f"{path}: garbled data, time runs backwards")
    return Record(path, header.get("Title", ""), header.get("Date", ""), dict(zip(names, columns)))


# each run folder holds one run, left by signoff sim under spec/BENCH/POINT/
def run_record(folder, name, corner="tt"):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run folder")
    found = sorted(folder.glob(f"spec/*/*/{name}"))
    if not found:
        raise InputError(f"{folder}: no {name} in any run")
    if len(found) > 1:
        raise InputError(f"{folder}: {len(found)} runs left {name}, one is wanted: {', '.join(map(str, found))}")
    if found[0].parent.name != corner and not found[0].parent.name.startswith(corner + "_"):
        raise InputError(f"{found[0]}: not a run at {corner}")
    record = read_raw(found[0])
    record.corner = corner
    return record


def corner_runs(arguments, name):
    records = []
    for argument in arguments:
        corner, separator, folder = argument.partition("=")
        if not separator:
            raise InputError(f"run '{argument}' is not CORNER=FOLDER")
        records.append(run_record(folder, name, corner))
    return records


def window(record, name, start, end):
    time = record.vector("time")
    if time[0] > start or time[-1] < end - 1e-9 * (end - start):
        raise InputError(f"{record.path}: covers {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {end:.6g} s")
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise InputError(f"{record.path}: fewer than two points from {start:.6g} to {end:.6g} s")
    return time[inside], record.vector(name)[inside]


def post_options(bench):
    for entry in settings()["bench"]:
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            return {word[2:]: value for word, value in zip(words, words[1:]) if word.startswith("--")}
    raise InputError(f"{CONFIG}: no bench {bench}")


def spec_limit(name):
    for row in settings()["spec"]:
        if row.get("name") == name and "max" in row:
            return row["max"]
    raise InputError(f"{CONFIG}: no spec row {name} with a max")


def settings():
    merged = {"bench": [], "spec": []}
    paths = [CONFIG]
    while paths:
        path = paths.pop()
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        with path.open("rb") as stream:
            content = tomllib.load(stream)
        for key in merged:
            merged[key] += content.get(key, [])
        if "include" in content:
            paths.append(pathlib.Path(content["include"]))
    return merged


def save(figure, png, sources):
    figure.savefig(png, dpi=100, metadata={
        "Software": f"generated by {SCRIPT}",
        "Description": f"generated by {SCRIPT} from {'; '.join(sources)}",
        "Source": "; ".join(sources),
    })
    pyplot.close(figure)


def described(record):
    return f"{record.path} ({record.title.lstrip('* ')}, written {record.date})"


# step response

def step_response(run, png):
    record = run_record(run, "step.raw")
    start = CLOCK + FRAME_CLOCKS * CLOCK
    time = record.vector("time")
    end = min(start + SLOT_CLOCKS * CLOCK, time[-1])

    figure, (waves, strip) = pyplot.subplots(
        2, 1, figsize=(6.4, 4.0), sharex=True, gridspec_kw={"height_ratios": [3.2, 1]}, layout="constrained")
    for name, color in (("out", "black"), ("lineout1", "tab:blue"), ("lineout2", "tab:orange")):
        slot_time, values = window(record, name, start, end)
        waves.plot(1e6 * (slot_time - start), values, color=color, label=name)
    waves.set_ylabel("voltage (V)")
    waves.legend(loc="best", ncol=3)

    # phases as bars, on at half the highest phase level
    levels = {name: window(record, name, start, end) for name in PHASES}
    threshold = 0.5 * max(values.max() for _, values in levels.values())
    for row, (name, color) in enumerate(PHASES.items()):
        slot_time, values = levels[name]
        high = values > threshold
        if not high.any() or high[-1]:
            raise InputError(f"{record.path}: {name} does not turn on and off within the row slot of frame 1")
        edges = numpy.flatnonzero(numpy.diff(high.astype(int))) + 1
        for first, last in zip(numpy.r_[0, edges], numpy.r_[edges, len(high)]):
            if high[first]:
                on = 1e6 * (slot_time[first] - start)
                off = 1e6 * (slot_time[last - 1] - start)
                strip.broken_barh([(on, off - on)], (row - 0.35, 0.7), color=color)
                waves.axvspan(on, off, color=color, alpha=0.1, linewidth=0, zorder=0)
    strip.set_yticks(range(len(PHASES)), list(PHASES))
    strip.set_ylim(len(PHASES) - 0.5, -0.5)
    strip.grid(False, axis="y")
    strip.set_xlabel("time from the row slot start, frame 1 (µs)")
    strip.set_xlim(0, 1e6 * (end - start))

    save(figure, png, [described(record)])
    print(f"{png}: {record.label()}, slot {1e6 * start:.3f} to {1e6 * end:.3f} us")


# droop

def droop(runs, png):
    start = float(post_options("droop").get("start", 0))
    hold = float(post_options("droop").get("hold", DROOP_HOLD))
    records = corner_runs(runs, "droop.raw")

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), layout="constrained")
    for record in records:
        color = CORNER_COLORS.get(record.corner)
        for name, style in (("store_low", "-"), ("store_high", "--")):
            time, values = window(record, name, start, start + hold)
            change = 1e3 * (values - values[0])
            axes.plot(1e6 * (time - time[0]), change, style, color=color,
                      label=f"{name.replace('_', ' ')}, {record.label()}")
            print(f"{png}: {record.label()}, {name} at write {values[0]:.4f} V, "
                  f"{change[-1]:+.3f} mV after {1e6 * (time[-1] - time[0]):.0f} us, "
                  f"least {change.min():+.3f} mV, most {change.max():+.3f} mV")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel(f"time after the writes, from {1e6 * start:g} µs into the run (µs)")
    axes.set_ylabel("store change (mV)")
    axes.set_xlim(0, 1e6 * hold)
    axes.legend(loc="best")

    save(figure, png, [described(record) for record in records])


# settling

def settling(runs, png):
    options = post_options("settle")
    if "step" not in options or "end" not in options:
        raise InputError(f"{CONFIG}: the settle bench's post line gives no --step and --end")
    step = float(options["step"])
    end = float(options["end"])
    tolerance = float(options.get("tolerance", SETTLE_TOLERANCE))
    before = 0.3e-6
    records = corner_runs(runs, "settle.raw")

    figure, (full, error) = pyplot.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, layout="constrained")
    largest_band = 0
    for index, record in enumerate(records):
        color = CORNER_COLORS.get(record.corner)
        time, out = window(record, "out", step - before, end)
        initial = out[numpy.flatnonzero(time < step)[-1]]
        tail = time >= end - SETTLE_AVERAGE
        final = numpy.trapezoid(out[tail], time[tail]) / (time[tail][-1] - time[tail][0])
        band = tolerance * abs(final - initial)
        largest_band = max(largest_band, band)

        # last exit from the band, as meas/settle.tcl finds it
        after = time >= step
        outside = numpy.flatnonzero(numpy.abs(out[after] - final) > band)
        if not len(outside) or outside[-1] == numpy.count_nonzero(after) - 1:
            raise InputError(f"{record.path}: out does not settle into the band between {step:.6g} and {end:.6g} s")
        t0, t1 = time[after][outside[-1]:outside[-1] + 2]
        e0, e1 = out[after][outside[-1]:outside[-1] + 2] - final
        edge = band if e0 > 0 else -band
        settled = t0 + (t1 - t0) * (e0 - edge) / (e0 - e1) - step

        label = record.label()
        full.plot(1e6 * (time - step), out, color=color, label=label)
        error.plot(1e6 * (time - step), 1e3 * (out - final), color=color, label=label)
        error.axhspan(-1e3 * band, 1e3 * band, color="0.5", alpha=0.15, linewidth=0)
        error.axvline(1e6 * settled, color=color, linestyle=":", linewidth=1)
        error.annotate(f"{1e6 * settled:.2f} µs", (1e6 * settled, 0.78), xycoords=error.get_xaxis_transform(),
                       xytext=(4 if index else -4, 0), textcoords="offset points",
                       ha="left" if index else "right", color=color, fontsize=8)
        print(f"{png}: {record.label()}, out from {initial:.4f} V to {final:.4f} V "
              f"(step {1e3 * (final - initial):+.1f} mV), band +-{1e3 * band:.2f} mV, "
              f"settles in {1e6 * settled:.3f} us")

    full.set_ylabel("out (V)")
    full.legend(loc="lower right")
    error.set_ylabel("out − final (mV)")
    error.set_ylim(-6e3 * largest_band, 6e3 * largest_band)
    error.set_xlabel("time from the start of amplify (µs)")
    error.set_xlim(-1e6 * before, 1e6 * (end - step))
    error.text(0.99, 0.94, f"shaded: ±{100 * tolerance:g}% of the step", transform=error.transAxes,
               ha="right", va="top", fontsize=8)

    save(figure, png, [described(record) for record in records])


# supply ripple

def sweep_table(path):
    rows = {}
    lines = path.read_text().splitlines()
    heading = next((line.split() for line in lines if line.split()[:1] == ["MHz"]), None)
    if heading is None:
        raise InputError(f"{path}: no heading line starting with MHz")
    phases = [word for word in heading[1:] if word not in ("deg", "worst")]
    for line in lines:
        words = line.split()
        if not words or not re.fullmatch(r"[0-9.]+", words[0]):
            continue
        if "failed" in words:
            raise InputError(f"{path}: the run at {words[0]} MHz failed")
        if len(words) != len(phases) + 2:
            raise InputError(f"{path}: row '{line.strip()}' has {len(words)} columns, {len(phases) + 2} are wanted")
        rows[float(words[0])] = dict(zip(phases, map(float, words[1:])))
    return rows


def recorded_table(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text()
    title = text.strip().splitlines()[0] if text.strip() else ""
    section = re.search(r"^Frequency sweep\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.S | re.M)
    if not section:
        raise InputError(f"{path}: no Frequency sweep section")
    table = section.group(1).split(".. list-table::", 1)
    if len(table) < 2:
        raise InputError(f"{path}: the Frequency sweep section holds no list table")
    entries = []
    for line in table[1].splitlines():
        if found := re.match(r"^\s+\* - (.*)$", line):
            entries.append([found.group(1).strip()])
        elif (found := re.match(r"^\s+- (.*)$", line)) and entries:
            entries[-1].append(found.group(1).strip())
        elif line.strip() and not line.startswith(" "):
            break
    heading, *body = entries
    if heading[:1] != ["MHz"]:
        raise InputError(f"{path}: the Frequency sweep table does not start with a MHz column")
    columns = {name.split()[0]: index for index, name in enumerate(heading) if name.endswith(" deg")}
    rows = {}
    for entry in body:
        if len(entry) != len(heading):
            raise InputError(f"{path}: row {entry[0]} MHz has {len(entry)} of {len(heading)} columns")
        rows[float(entry[0])] = {phase: float(entry[index]) for phase, index in columns.items()}
    return title, rows


def ripple(sweep, recorded, expected, png):
    if sweep.is_file():
        rows = sweep_table(sweep)
        source = f"{sweep}, written by make ripple-sweep"
    else:
        title, rows = recorded_table(recorded)
        source = f"the table recorded in the document {title}, section Frequency sweep ({sweep} is absent)"
    wanted = {round(float(word) / 1e6, 6) for word in expected.split(",")}
    if missing := sorted(wanted - {round(frequency, 6) for frequency in rows}):
        raise InputError(f"{source}: no row at {', '.join(f'{frequency:g}' for frequency in missing)} MHz")
    for frequency, errors in rows.items():
        if missing := [phase for phase in RIPPLE_PHASES if phase not in errors]:
            raise InputError(f"{source}: no {', '.join(missing)} deg column at {frequency:g} MHz")
    limit = spec_limit("supply_ripple")

    frequencies = sorted(rows)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), layout="constrained")
    for phase, marker in zip(RIPPLE_PHASES, "osD^"):
        axes.plot(frequencies, [rows[frequency][phase] for frequency in frequencies], marker=marker,
                  markersize=4, label=f"{phase}°")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(frequencies[0], limit, f"limit {limit:g} mV", color="tab:red", va="bottom", fontsize=8)
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("worst error, input-referred (mV)")
    axes.set_ylim(0, 1.15 * limit)
    axes.legend(title="ripple phase at the measured frame", loc="upper right", bbox_to_anchor=(1, 0.86), ncol=4)

    save(figure, png, [source])
    worst = max((errors[phase], frequency, phase) for frequency, errors in rows.items() for phase in RIPPLE_PHASES)
    print(f"{png}: read {source}; worst {worst[0]:.3f} mV at {worst[1]:g} MHz, {worst[2]} deg")


# gain linearity

def gain_linearity(table, png):
    if not table.is_file():
        raise InputError(f"{table}: no such file")
    lines = table.read_text().splitlines()
    points = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            change, difference = map(float, words)
        except ValueError:
            raise InputError(f"{table}: line {number} is not 'change_mv difference_mv': '{line.strip()}'") from None
        if not (math.isfinite(change) and math.isfinite(difference)):
            raise InputError(f"{table}: line {number} holds a non-finite value")
        points.append((change, difference))
    if len(points) < 2:
        raise InputError(f"{table}: fewer than two points")

    change, difference = numpy.array(sorted(points)).T
    error = difference / GAIN - change
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), layout="constrained")
    axes.plot(change, error, marker="o", markersize=3)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("input change (mV)")
    axes.set_ylabel(f"difference/{GAIN} − change (mV)")

    save(figure, png, [f"{table}, from the model sweep"])
    print(f"{png}: {len(points)} points, error {error.min():+.3f} to {error.max():+.3f} mV")


def main():
    parser = argparse.ArgumentParser(prog=SCRIPT)
    commands = parser.add_subparsers(dest="plot", required=True)
    command = commands.add_parser("step_response")
    command.add_argument("run")
    command.add_argument("png")
    for name in ("droop", "settling"):
        command = commands.add_parser(name)
        command.add_argument("runs", nargs="+")
        command.add_argument("png")
    command = commands.add_parser("ripple")
    command.add_argument("sweep", type=pathlib.Path)
    command.add_argument("recorded", type=pathlib.Path)
    command.add_argument("frequencies", help="in Hz, with commas between them")
    command.add_argument("png")
    command = commands.add_parser("gain_linearity")
    command.add_argument("table", type=pathlib.Path)
    command.add_argument("png")
    arguments = parser.parse_args()

    try:
        if arguments.plot == "step_response":
            step_response(arguments.run, arguments.png)
        elif arguments.plot == "droop":
            droop(arguments.runs, arguments.png)
        elif arguments.plot == "settling":
            settling(arguments.runs, arguments.png)
        elif arguments.plot == "ripple":
            ripple(arguments.sweep, arguments.recorded, arguments.frequencies, arguments.png)
        else:
            gain_linearity(arguments.table, arguments.png)
    except (InputError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
