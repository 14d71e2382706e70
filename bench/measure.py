import math
import os
import sys

import numpy as np

TARGET_NA = 20.0
RANGE_NA = 100.0
SINKS = ("i0", "i1", "i2", "i3")

# trim codes of the two runs of the range change bench
CHANGE_CODES = {"mid": 8, "zero": 0}

# analog flag nodes of the start-up block, each with its level once the loops run (True for vdd); the
# bias flag's kicks and releases are counted
FLAGS = {"bias_up": True, "source_up": True}
BIAS_FLAG = "bias_up"
LOOP_NODES = ("pc", "pb", "pg", "vb", "nb", "ng")


class MeasureError(RuntimeError):
    pass


def read_table(path, columns=None):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or ():
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def sink_table(path):
    return read_table(path, SINKS)


# figures

def error_pct(current_na, target_na=TARGET_NA):
    return abs(current_na - target_na) / target_na * 100.0


def final_currents(table):
    return [table[name][-1] * 1e9 for name in SINKS]


def window_mean(time, signal, window):
    # trapezoidal integration rings a small current from sample to sample, so no single sample serves
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"record is shorter than the {window * 1e6:.0f} us window")
    grid = np.linspace(start, time[-1], 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def box_tc_ppm(temperature, current):
    temperature = np.asarray(temperature, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(temperature) < 2 or np.ptp(temperature) <= 0:
        raise MeasureError("temperature sweep has no span")
    if np.any(current <= 0):
        raise MeasureError("current not positive over the sweep")
    return (current.max() - current.min()) / (current.mean() * np.ptp(temperature)) * 1e6


def line_pct_per_v(supply, current):
    supply = np.asarray(supply, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(supply) < 2 or np.ptp(supply) <= 0:
        raise MeasureError("supply sweep has no span")
    if np.any(current <= 0):
        raise MeasureError("current not positive over the sweep")
    return (current.max() - current.min()) / (current.mean() * np.ptp(supply)) * 100.0


def tone(time, signal, frequency, cycles, end=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    if start < time[0] - 1e-15:
        raise MeasureError(f"record holds less than {cycles} cycles")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (end - start) / points
    samples = np.interp(grid, time, signal)
    mean = float(np.mean(samples))

    # a slow drift leaks into the tone bin, so remove the straight line through the record first
    slope, offset = np.polyfit(grid - grid.mean(), samples, 1)
    samples = samples - (offset + slope * (grid - grid.mean()))
    phase = 2 * math.pi * frequency * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(in_phase, quadrature), mean


def psrr_db(ripple_v, supply_v, tone_a, dc_a):
    if dc_a < 1e-9:
        raise MeasureError(f"sink carries {dc_a * 1e9:.3g} nA, so the loops are off")
    if tone_a <= 0:
        raise MeasureError("no ripple found in the sink current")
    return 20 * math.log10((ripple_v / supply_v) / (tone_a / dc_a))


def code_steps(time, currents, step, first, codes=16):
    # code k is applied from first + k step; read it a fiftieth of a step before the next edge
    readings = []
    for code in range(codes):
        at = first + (code + 1) * step - step / 50
        if at > time[-1]:
            raise MeasureError(f"record ends before code {code} settles")
        readings.append([float(np.interp(at, time, current)) * 1e9 for current in currents])
    return readings


def settle_us(time, currents, event, reference=600e-6, hold=1.2e-3, band=0.05):
    # the run fails, and reads as its whole length, unless each sink at event + reference lies in
    # 14 to 28 nA and moves less than 0.5 % by event + hold
    time = np.asarray(time, dtype=float)
    if time[-1] < event + hold:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.1f} us, before {(event + hold) * 1e6:.1f} us")
    length = hold * 1e6
    late = time >= event
    settled = 0.0
    for current in currents:
        current = np.asarray(current, dtype=float)
        final = float(np.interp(event + reference, time, current))
        last = float(np.interp(event + hold, time, current))
        if not 14e-9 <= final <= 28e-9 or abs(last - final) > 0.005 * final:
            return length
        outside = late & (np.abs(current - final) > band * final)
        if np.any(outside):
            settled = max(settled, (time[outside][-1] - event) * 1e6)
    return settled


def sink_na(range_na, code):
    return range_na * (7 + code) / 15


def change_settle_us(time, currents, event, end, expected, band=0.05, margin=0.3):
    # each sink's final current is its value at end; the run fails, and reads as the whole window,
    # unless that value lies within margin of expected
    time = np.asarray(time, dtype=float)
    if not time[0] <= event < end <= time[-1]:
        raise MeasureError(f"record from {time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us does not hold "
                           f"the window {event * 1e6:.1f} to {end * 1e6:.1f} us")
    length = (end - event) * 1e6
    window = (time > event) & (time <= end)
    settled = 0.0
    for current in currents:
        current = np.asarray(current, dtype=float)
        final = float(np.interp(end, time, current))
        if abs(final - expected) > margin * expected:
            return length
        outside = window & (np.abs(current - final) > band * final)
        if np.any(outside):
            settled = max(settled, (time[outside][-1] - event) * 1e6)
    return settled


def peak_ratio(time, currents, event, reference=600e-6):
    # largest sink current after the event against the same sink's value at event + reference
    time = np.asarray(time, dtype=float)
    if time[-1] < event + reference:
        raise MeasureError(f"record ends before {(event + reference) * 1e6:.1f} us")
    late = time >= event
    ratios = []
    for current in currents:
        current = np.asarray(current, dtype=float)
        final = float(np.interp(event + reference, time, current))
        if final <= 0:
            raise MeasureError("sink current at the reference time is not positive")
        ratios.append(float(np.max(current[late])) / final)
    return max(ratios)


def switching_threshold(source, output):
    # input at which the swept inverter's output equals its input
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    difference = output - source
    if len(difference) < 2 or difference[0] <= 0:
        raise MeasureError("inverter sweep does not start with its output above its input")
    below = np.nonzero(difference < 0)[0]
    if len(below) == 0:
        raise MeasureError("inverter output never falls to its input")
    upper = below[0]
    lower = upper - 1
    share = difference[lower] / (difference[lower] - difference[upper])
    return float(source[lower] + share * (source[upper] - source[lower]))


def flag_edges(time, flag, threshold, since, running_high):
    # crossings of the threshold after since, away from the flag's running level (the kick fires) and
    # back (it releases); the flag counts as running just before since, so a kick already on counts
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    late = time >= since
    times = time[late]
    values = flag[late]
    if len(times) == 0:
        raise MeasureError(f"record ends before {since * 1e6:.1f} us")
    kicked = values < threshold if running_high else values > threshold
    fires, releases = [], []
    if kicked[0]:
        fires.append(float(times[0]))
    for index in range(1, len(times)):
        if kicked[index] == kicked[index - 1]:
            continue
        share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
        at = float(times[index - 1] + share * (times[index] - times[index - 1]))
        (fires if kicked[index] else releases).append(at)
    return fires, releases


def flag_margin(time, flags, threshold, event, delay=2e-6, window=100e-6):
    # the smallest distance from the threshold, delay after the event (kick state) and as the mean of
    # the last window (running state); in the running state a flag on the wrong side reads negative
    time = np.asarray(time, dtype=float)
    if time[-1] < event + delay:
        raise MeasureError(f"record ends before {(event + delay) * 1e6:.1f} us")
    margins = []
    for signal, running_high in flags:
        kick = float(np.interp(event + delay, time, signal))
        running = window_mean(time, signal, window) - threshold
        margins.append(abs(kick - threshold))
        margins.append(running if running_high else -running)
    return min(margins)


def return_end(time, supply, floor=0.1, level=0.999):
    # end of the supply's return from off: the first time after its last sample under floor of the
    # final level that it comes within 0.1 % of that level; it must have run at that level before
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    final = float(supply[-1])
    if final <= 0:
        raise MeasureError("supply is not positive at the end of the record")
    low = np.nonzero(supply < floor * final)[0]
    if len(low) == 0 or not np.any(supply[:low[-1]] >= level * final):
        raise MeasureError(f"supply never falls under {floor * 100:.0f} % of its level after running")
    up = np.nonzero(supply[low[-1]:] >= level * final)[0]
    if len(up) == 0:
        raise MeasureError("supply does not return to its final level")
    upper = low[-1] + up[0]
    lower = upper - 1
    target = level * final
    share = (target - supply[lower]) / (supply[upper] - supply[lower])
    return float(time[lower] + share * (time[upper] - time[lower]))


def release_pct(time, replica, at, event, reference=600e-6):
    final = float(np.interp(event + reference, time, replica))
    if final <= 0:
        raise MeasureError("loop replica current at the reference time is not positive")
    return float(np.interp(at, time, replica)) / final * 100.0


def return_ratio(closed, opened):
    # the loop raises the node impedance from opened to closed = opened / (1 - T)
    if not (closed > 0 and opened > 0):
        raise MeasureError("node impedance is not positive")
    return 1.0 - opened / closed


def pole_tau_us(frequency, magnitude):
    # time constant of the first pole of a low-pass magnitude, from its 3 dB point
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no 3 dB point inside the sweep")
    upper = below[0]
    lower = upper - 1
    share = (magnitude[lower] - level) / (magnitude[lower] - magnitude[upper])
    corner = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    return 1e6 / (2 * math.pi * corner)


def sink_gain(table, sink):
    # d ln I_sink / d ln I_B from the first point of an ac sweep, each change over its own dc current
    relative = []
    for name in ("ib", sink):
        current = table[f"{name}_dc"][0]
        if abs(current) < 1e-9:
            raise MeasureError(f"{name} carries {current * 1e9:.3g} nA, so the loops are off")
        relative.append(table[name][0] / current)
    if relative[0] == 0:
        raise MeasureError("the test current does not move I_B")
    return relative[1] / relative[0]


def best_code(readings):
    worst = [max(error_pct(value) for value in row) for row in readings]
    code = int(np.argmin(worst))
    return code, readings[code]


# benches

def bench_function(folder):
    for name in ("function_a.txt", "function_b.txt"):
        for current in final_currents(sink_table(os.path.join(folder, name))):
            print(f"iout_na = {current:.4f}")
            print(f"err_pct = {error_pct(current):.4f}")


def bench_range_function(folder):
    first = read_table(os.path.join(folder, "range_function_a.txt"), ("idd",) + SINKS)
    second = sink_table(os.path.join(folder, "range_function_b.txt"))
    for table in (first, second):
        for current in final_currents(table):
            print(f"iout_na = {current:.4f}")
    total = first["idd"][-1] + sum(first[name][-1] for name in SINKS)
    print(f"idd_na = {total * 1e9:.3f}")


def bench_range_change(folder, up, down):
    # 20 to 100 nA at up and back at down; each window ends at the next change or at the end of the record
    for label, code in CHANGE_CODES.items():
        table = sink_table(os.path.join(folder, f"range_change_{label}.txt"))
        currents = [table[name] for name in SINKS]
        end = table["time"][-1]
        high = sink_na(RANGE_NA, code) * 1e-9
        low = sink_na(TARGET_NA, code) * 1e-9
        print(f"up_us = {change_settle_us(table['time'], currents, up, down, high):.2f}")
        print(f"down_us = {change_settle_us(table['time'], currents, down, end, low):.2f}")


def bench_range_ng(folder, margin=0.3):
    # the operating point must carry each range's mid-trim current, or the impedance is not that of ng
    for range_na in (20, 100):
        table = read_table(os.path.join(folder, f"range_ng_{range_na}.txt"), ("frequency", "z", "idc"))
        current = table["idc"][0] * 1e9
        if abs(current - range_na) > margin * range_na:
            raise MeasureError(f"operating point of the {range_na} nA range carries {current:.3g} nA in a sink")
        print(f"tau_{range_na}na_us = {pole_tau_us(table['frequency'], table['z']):.2f}")


def bench_range_idle(folder, window=200e-6):
    # currents of the idle range devices from the end of the transient: the range stacks of each sink,
    # the range diode stacks with the open ng switch, and the open pg switch
    sinks = [f"leak{sink}" for sink in range(4)]
    table = read_table(os.path.join(folder, "range_idle.txt"), sinks + ["leakn", "leakp"])
    for name in sinks:
        print(f"leak_fa = {window_mean(table['time'], table[name], window) * 1e15:.2f}")
    print(f"ng_leak_fa = {window_mean(table['time'], table['leakn'], window) * 1e15:.2f}")
    print(f"pg_leak_fa = {window_mean(table['time'], table['leakp'], window) * 1e15:.2f}")


def bench_tc(folder):
    table = read_table(os.path.join(folder, "tc.txt"), ("temp-sweep",) + SINKS)
    for name in SINKS:
        print(f"tc_ppm = {box_tc_ppm(table['temp-sweep'], table[name]):.2f}")


def bench_line(folder):
    table = read_table(os.path.join(folder, "line.txt"), ("v-sweep",) + SINKS)
    for name in SINKS:
        print(f"line_pct_per_v = {line_pct_per_v(table['v-sweep'], table[name]):.4f}")


def bench_psrr(folder, supply_v, ripple_v=0.05, frequency=1e6, cycles=20):
    table = read_table(os.path.join(folder, "psrr.txt"), SINKS + tuple(FLAGS))
    figures = []
    for name in SINKS:
        amplitude, mean = tone(table["time"], table[name], frequency, cycles)
        figures.append(f"ripple_na = {amplitude * 1e9:.5f}")
        figures.append(f"psrr_db = {psrr_db(ripple_v, supply_v, amplitude, mean):.2f}")

    # the flag inverters' threshold is not swept in this bench, so the flags are read at mid-supply
    kicks = 0
    for name, running_high in FLAGS.items():
        fires, _ = flag_edges(table["time"], table[name], supply_v / 2, table["time"][0], running_high)
        kicks += len(fires)
    figures.append(f"kicks = {kicks}")
    print("\n".join(figures))


def bench_trim(folder, step, first):
    table = sink_table(os.path.join(folder, "trim.txt"))
    readings = code_steps(table["time"], [table[name] for name in SINKS], step, first)
    code, chosen = best_code(readings)
    print(f"code = {code}")
    for current in chosen:
        print(f"err_pct = {error_pct(current):.4f}")


def bench_startup(folder, event, startup_current, dip=None):
    # an event of None is the end of the supply's return from 0 V, read from its record
    inverter = read_table(os.path.join(folder, "flag_inverter.txt"), ("flag_in", "flag_out"))
    threshold = switching_threshold(inverter["flag_in"], inverter["flag_out"])
    returned = event is None
    columns = SINKS + ("istartup", "ireplica") + LOOP_NODES + tuple(FLAGS) + (("supply",) if returned else ())
    table = read_table(os.path.join(folder, "startup.txt"), columns)
    time = table["time"]
    if returned:
        event = return_end(time, table["supply"])
    currents = [table[name] for name in SINKS]

    figures = [f"settle_us = {settle_us(time, currents, event):.2f}",
               f"peak_ratio = {peak_ratio(time, currents, event):.3f}",
               f"flag_threshold_v = {threshold:.4f}"]
    flags = [(table[name], running_high) for name, running_high in FLAGS.items()]
    figures.append(f"flag_margin_v = {flag_margin(time, flags, threshold, event):.4f}")

    fires, releases = flag_edges(time, table[BIAS_FLAG], threshold, event, FLAGS[BIAS_FLAG])
    figures.append(f"kicks = {len(fires)}")
    figures.append(f"releases = {len(releases)}")
    for at in releases:
        figures.append(f"release_pct = {release_pct(time, table['ireplica'], at, event):.1f}")
    for at in releases:
        figures.append(f"pc_release_v = {float(np.interp(at, time, table['pc'])):.4f}")
    if returned:
        figures.append(f"return_end_us = {event * 1e6:.2f}")
    if dip is not None:
        fires, _ = flag_edges(time, table[BIAS_FLAG], threshold, dip, FLAGS[BIAS_FLAG])
        figures.append(f"kicks_after_dip = {len(fires)}")
    if startup_current:
        figures.append(f"startup_na = {window_mean(time, table['istartup'], 200e-6) * 1e9:.4f}")
    print("\n".join(figures))


def bench_supply(folder):
    table = read_table(os.path.join(folder, "supply.txt"), ("idd",) + SINKS)
    total = table["idd"][-1] + sum(table[name][-1] for name in SINKS)
    print(f"idd_na = {total * 1e9:.3f}")


def bench_noise(folder):
    table = read_table(os.path.join(folder, "noise.txt"), ("inoise_total", "idc"))
    noise = table["inoise_total"][-1]
    current = table["idc"][-1]
    if current < 1e-9:
        raise MeasureError(f"operating point has {current * 1e9:.3g} nA in the sink, so the loops are off")
    print(f"noise_pct = {noise / current * 100:.5f}")


def bench_loop(folder):
    def impedance(name):
        return read_table(os.path.join(folder, f"loop_{name}.txt"), ("frequency", "z"))

    def loop(node, label):
        closed = impedance(f"{node}_closed")
        opened = impedance(f"{node}_open")
        print(f"{label}return_ratio = {return_ratio(closed['z'][0], opened['z'][0]):.4f}")
        print(f"{label}tau_us = {pole_tau_us(closed['frequency'], closed['z']):.2f}")

    loop("vb", "")

    # pb with vb held, vb with pb held, pc with both loops running
    for node, name in (("pb", "pb_open"), ("vb", "vb_open"), ("pc", "pc_closed")):
        table = impedance(name)
        print(f"tau_{node}_us = {pole_tau_us(table['frequency'], table['z']):.2f}")

    columns = ("frequency", "ib", "ib_dc") + SINKS + tuple(f"{name}_dc" for name in SINKS)
    sinks = read_table(os.path.join(folder, "loop_sinks.txt"), columns)
    for name in SINKS:
        print(f"sink_gain = {sink_gain(sinks, name):.3f}")

    loop("ns", "source_")


def bench_core(folder):
    table = read_table(os.path.join(folder, "core.txt"), ("temp-sweep", "iout"))
    print(f"tc_ppm = {box_tc_ppm(table['temp-sweep'], table['iout']):.2f}")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: measure.py BENCH [arguments]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench = argv[1]
    if bench == "function":
        bench_function(folder)
    elif bench == "tc":
        bench_tc(folder)
    elif bench == "line":
        bench_line(folder)
    elif bench == "psrr":
        bench_psrr(folder, float(os.environ["SIGNOFF_VDD"]))
    elif bench == "trim":
        bench_trim(folder, float(argv[2]), float(argv[3]))
    elif bench == "startup":
        options = argv[3:]
        dip = float(options[options.index("--dip") + 1]) if "--dip" in options else None
        event = None if argv[2] == "return" else float(argv[2])
        bench_startup(folder, event, "--current" in options, dip)
    elif bench == "supply":
        bench_supply(folder)
    elif bench == "noise":
        bench_noise(folder)
    elif bench == "loop":
        bench_loop(folder)
    elif bench == "core":
        bench_core(folder)
    elif bench == "range_function":
        bench_range_function(folder)
    elif bench == "range_change":
        bench_range_change(folder, float(argv[2]), float(argv[3]))
    elif bench == "range_ng":
        bench_range_ng(folder)
    elif bench == "range_idle":
        bench_range_idle(folder)
    else:
        raise SystemExit(f"measure.py: unknown bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
