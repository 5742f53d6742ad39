"""Figures of the ngspice benches, from the files each deck writes in its run folder.

Called by signoff after each run as `python3 -m rigor_vref.post BENCH`; prints
'name = value' lines and exits non-zero when a file is missing or unusable.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .opcheck import check_folder, check_record, column
from .spice import SpiceError, read_raw_table
from .measure import (MeasureError, encirclements, loop_margins, magnitude_at, peak_to_peak, read_wrdata,
                      rejection_db, settle_time, tian_loop_gain)

SETTLE_BAND_V = 1.2e-3
RIPPLE_PP_V = 0.1
# the last part of the record after release that stands for the final value
FINAL_WINDOW = 0.1


def final_value(time, values, band, start):
    """Mean over the last part of the record after start, which must be still within band."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise MeasureError("the final value needs a waveform of at least two samples")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s is outside the record")
    tail = time >= time[-1] - FINAL_WINDOW * (time[-1] - start)
    if np.count_nonzero(tail) < 4:
        raise MeasureError("too few samples at the end of the record")
    spread = values[tail].max() - values[tail].min()
    if spread > band:
        raise MeasureError(f"vref still moves by {spread * 1e3:.3f} mV at the end of the record")
    return float(values[tail].mean())


# the band over which the lowest rejection is read
PSRR_BAND_HZ = (10.0, 10e6)


def band_minimum(frequency, rejection, low, high):
    """Lowest rejection between two frequencies of a sweep and the frequency where it falls.

    A minimum between the ends is taken from the parabola, on a log frequency axis, through
    the lowest point and its two neighbours.
    """
    frequency = np.asarray(frequency, dtype=float).real
    rejection = np.asarray(rejection, dtype=float)
    if frequency.size != rejection.size or frequency.size < 3:
        raise MeasureError("the band minimum needs a sweep of at least three points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the band minimum needs a rising, positive frequency axis")
    if not np.all(np.isfinite(rejection)):
        raise MeasureError("the rejection is not finite")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the sweep")
    inside = np.nonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))[0]
    if inside.size < 3:
        raise MeasureError(f"fewer than three sweep points between {low:g} and {high:g} Hz")
    index = inside[np.argmin(rejection[inside])]
    lowest, at = float(rejection[index]), float(frequency[index])
    if inside[0] < index < inside[-1]:
        axis = np.log10(frequency[index - 1:index + 2])
        curve = np.polyfit(axis, rejection[index - 1:index + 2], 2)
        if curve[0] > 0:
            vertex = -curve[1] / (2 * curve[0])
            if axis[0] <= vertex <= axis[2]:
                lowest = min(lowest, float(np.polyval(curve, vertex)))
                at = float(10 ** vertex)
    return lowest, at


def psrr(folder):
    check_folder(folder)
    data = read_wrdata(folder / "psrr.txt")
    frequency = data["frequency"].real
    source = data["v(vsrc)"]
    figures = {}
    for label, target in (("100hz", 100.0), ("1mhz", 1e6)):
        gain = magnitude_at(frequency, data["v(vref)"] / source, target)
        figures[f"psrr_{label}_db"] = rejection_db(1.0, gain)
    gain = np.abs(data["v(vref)"] / source)
    if np.any(gain <= 0):
        raise MeasureError("psrr.txt: vref's response is zero at some frequency")
    lowest, at = band_minimum(frequency, -20 * np.log10(gain), *PSRR_BAND_HZ)
    figures["psrr_min_db"] = lowest
    figures["psrr_min_hz"] = at
    # each stage's own ratio at 1 MHz, input over output
    chain = ["v(vdda)", "v(xdut.vpre)", "v(xdut.xmacro.vcore)", "v(xdut.vtop)", "v(vref)"]
    names = ["pre", "filter", "core", "output"]
    for name, upstream, downstream in zip(names, chain, chain[1:]):
        ratio = magnitude_at(frequency, data[downstream] / data[upstream], 1e6)
        figures[f"stage_{name}_1mhz_db"] = rejection_db(1.0, ratio)
    return figures


# the vref ripple that 60 dB leaves of 100 mVpp; the floor must sit 20 dB under it
RIPPLE_ALLOWED_100HZ_V = 100e-6
FLOOR_MARGIN_DB = 20.0
# a flat record counts as 0.1 nVpp, the last digit that wrdata keeps of vref, so that its margin is finite
FLOOR_RESOLUTION_V = 1e-10
# the last two periods agree within this share of their ripple, beyond the floor
SETTLED_SHARE = 0.005
RIPPLE_TONES = (("100hz", 100.0), ("1mhz", 1e6), ("200khz", 2e5))
# the tones of the specification, whose falls of vok make the row
VOK_TONES = ("100hz", "1mhz")


def last_periods(time, tone, count):
    """Start and stop of each of the last count whole periods of a tone that starts at time zero."""
    period = 1.0 / tone
    stop = np.floor(time[-1] / period + 1e-6) * period
    first = stop - count * period
    if first < time[0] - 1e-6 * period:
        raise MeasureError(f"the record holds fewer than {count} whole periods of {tone:g} Hz")
    return [(first + index * period, first + (index + 1) * period) for index in range(count)]


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform between two instants, interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    slack = 1e-6 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 samples between {start:g} and {stop:g} s")
    edges = np.interp([start, stop], time, values)
    grid = np.concatenate(([start], time[inside], [stop]))
    wave = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(grid)) / (stop - start))


def vok_falls(data, file):
    """Falls of vok below half of dvdd in a record that must start with vok high."""
    high = vok_high(data)
    if not high[0]:
        raise MeasureError(f"{file}: vok is low at the start of the record")
    return rising_edges(~high)


def ripple(folder):
    check_folder(folder)

    floor = read_wrdata(folder / "tran_floor.txt")
    time = column(floor, "time")
    window, = last_periods(time, 100.0, 1)
    floor_vref = column(floor, "v(vref)")
    floor_pp = peak_to_peak(time, floor_vref, *window)
    margin = 20 * np.log10(RIPPLE_ALLOWED_100HZ_V / max(floor_pp, FLOOR_RESOLUTION_V))
    if margin < FLOOR_MARGIN_DB:
        raise MeasureError(f"tran_floor.txt: vref moves {floor_pp * 1e6:.3f} uVpp with no ripple, only "
                           f"{margin:.1f} dB under the {RIPPLE_ALLOWED_100HZ_V * 1e6:g} uVpp that the row allows")
    if vok_falls(floor, "tran_floor.txt") or not vok_high(floor).all():
        raise MeasureError("tran_floor.txt: vok falls with no ripple")
    floor_mean = window_mean(time, floor_vref, *window)

    figures = {}
    falls = 0
    for label, tone in RIPPLE_TONES:
        file = f"tran_{label}.txt"
        data = read_wrdata(folder / file)
        time = column(data, "time")
        before, last = last_periods(time, tone, 2)
        source_pp = peak_to_peak(time, column(data, "v(vsrc)"), *last)
        if abs(source_pp - RIPPLE_PP_V) > 0.01 * RIPPLE_PP_V:
            raise MeasureError(f"{file}: the source swings {source_pp * 1e3:.2f} mVpp, not 100 mVpp")
        vref = column(data, "v(vref)")
        output_pp = peak_to_peak(time, vref, *last)
        earlier_pp = peak_to_peak(time, vref, *before)
        if abs(output_pp - earlier_pp) > SETTLED_SHARE * output_pp + floor_pp:
            raise MeasureError(f"{file}: vref ripple moves from {earlier_pp * 1e6:.4g} to {output_pp * 1e6:.4g} uVpp "
                               f"over the last two periods, not settled")
        figures[f"rej_{label}_db"] = rejection_db(source_pp, output_pp)
        figures[f"out_{label}_uvpp"] = output_pp * 1e6
        mean = window_mean(time, vref, *last)
        figures[f"mean_shift_{label}_mv"] = (mean - floor_mean) * 1e3
        figures[f"mean_drift_{label}_mv"] = (mean - window_mean(time, vref, *before)) * 1e3
        count = vok_falls(data, file)
        figures[f"vok_falls_{label}"] = float(count)
        if label in VOK_TONES:
            falls += count

    figures["vok_falls"] = float(falls)
    figures["floor_uvpp"] = floor_pp * 1e6
    figures["floor_margin_db"] = margin
    return figures


def loop(folder):
    check_folder(folder)
    figures = {}
    for name in ("core", "pre"):
        voltage_run = read_wrdata(folder / f"{name}_voltage.txt")
        current_run = read_wrdata(folder / f"{name}_current.txt")
        probe = f"v({name}_x)"
        branch = f"i(vi_{name})"
        gain = tian_loop_gain(voltage_run[probe], voltage_run[branch],
                              current_run[probe], current_run[branch])
        low, phase_margin, gain_margin = loop_margins(voltage_run["frequency"].real, gain)
        figures[f"{name}_gain_db"] = low
        figures[f"{name}_pm_deg"] = phase_margin
        figures[f"{name}_gm_db"] = gain_margin
        figures[f"{name}_nyquist_turns"] = encirclements(gain)
    return figures


# vdda below this level cannot power the macro
SUPPLY_ABSENT_V = 1.0


def read_named_times(path):
    """The 'name = seconds' lines that a deck writes beside its record."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    times = {}
    for line in filter(str.strip, lines):
        name, _, value = line.partition("=")
        try:
            times[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{line.strip()}' is not 'name = seconds'") from None
    return times


def read_times(path):
    times = read_named_times(path)
    if "release" not in times:
        raise MeasureError(f"{path}: no release time")
    return times


def first_rise(time, values, threshold):
    """First instant at which values reach threshold (one level, or one per sample), interpolated."""
    time = np.asarray(time, dtype=float)
    margin = np.asarray(values, dtype=float) - np.broadcast_to(threshold, time.shape)
    above = np.nonzero(margin >= 0)[0]
    if above.size == 0:
        raise MeasureError("the signal never reaches its threshold in the record")
    index = above[0]
    if index == 0:
        return float(time[0])
    share = -margin[index - 1] / (margin[index] - margin[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def vok_timing(time, vok, dvdd, vref, final, release):
    """When vok first reads high, from release, and how far vref is from its final value then."""
    rise = first_rise(time, vok, 0.5 * np.asarray(dvdd))
    error = abs(float(np.interp(rise, time, vref)) - final)
    return {"vok_rise_us": (rise - release) * 1e6, "vok_err_mv": error * 1e3}


def highest_without_supply(time, vok, vdda, start, stop):
    """Highest vok between start and stop while vdda is below the level that powers the macro."""
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop) & (np.asarray(vdda) < SUPPLY_ABSENT_V)
    if not np.any(window):
        raise MeasureError(f"vdda is never below {SUPPLY_ABSENT_V} V between {start:g} and {stop:g} s")
    return float(np.asarray(vok)[window].max())


def transient_settling(data, times):
    check_record(data)
    time = column(data, "time")
    release = times["release"]
    # the supply's fall at the end of a run is no part of settling
    kept = time <= times.get("fall", time[-1])
    time = time[kept]
    vref = column(data, "v(vref)")[kept]
    final = final_value(time, vref, SETTLE_BAND_V / 4, release)
    settle = settle_time(time, vref, release, SETTLE_BAND_V, final=final)
    figures = {"settle_us": settle * 1e6, "vref_v": final, "peak_v": float(vref.max())}
    figures |= vok_timing(time, column(data, "v(vok)")[kept], column(data, "v(dvdd)")[kept], vref, final, release)
    return figures


NA = "v(xdut.xmacro.na)"
TAIL = "v(xdut.xmacro.xota.tail)"
TAIL_VDSAT = "@m.xdut.xmacro.xota.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"


def kick_margin(data, release):
    """vcore above the core OTA's need as the kick lets go.

    The need is na at that moment plus the pair's source-gate voltage and the tail device's saturation
    voltage at the end of the record, so the boost of the tail during the kick does not count in it.
    """
    time = column(data, "time")
    pulling = column(data, KICK) > 0.5 * column(data, "v(vdda)")
    after = time > release
    ends = np.flatnonzero(pulling[:-1] & ~pulling[1:] & after[1:])
    if ends.size == 0:
        raise MeasureError("the kick never lets go after the release")
    index = ends[-1] + 1
    na, tail = column(data, NA), column(data, TAIL)
    need = na[index] + (tail[-1] - na[-1]) + abs(column(data, TAIL_VDSAT)[-1])
    return float(column(data, "v(xdut.xmacro.vcore)")[index] - need)


def wake(folder):
    data = read_wrdata(folder / "wake.txt")
    times = read_times(folder / "release.txt")
    figures = transient_settling(data, times)
    figures["kick_margin_v"] = kick_margin(data, times["release"])
    return figures


def ramp(folder):
    data = read_wrdata(folder / "ramp.txt")
    times = read_times(folder / "release.txt")
    figures = transient_settling(data, times)
    time, vok, vdda = column(data, "time"), column(data, "v(vok)"), column(data, "v(vdda)")
    powered = first_rise(time, vdda, SUPPLY_ABSENT_V)
    figures["vok_low_before_v"] = highest_without_supply(time, vok, vdda, time[0], powered)
    if "fall" in times:
        figures["vok_after_fall_v"] = highest_without_supply(time, vok, vdda, times["fall"], time[-1])
    return figures


def read_steps(path):
    """The 'up = seconds' and 'down = seconds' lines of the step bench."""
    steps = read_named_times(path)
    if set(steps) != {"up", "down"}:
        raise MeasureError(f"{path}: needs one up and one down step, has {sorted(steps)}")
    return steps


KICK = "v(xdut.xmacro.kick)"


def rising_edges(high):
    """Count of low-to-high changes of a sampled logic state."""
    high = np.asarray(high, dtype=bool)
    return int(np.count_nonzero(~high[:-1] & high[1:]))


def kick_restarts(data):
    """Pulls of the start-up's kick in a record that starts with the macro running."""
    pulling = column(data, KICK) > 0.5 * column(data, "v(vdda)")
    if pulling[0]:
        raise MeasureError("the start-up's kick pulls at the start of the record, so the macro was not running")
    return rising_edges(pulling)


def vok_high(data):
    return column(data, "v(vok)") > 0.5 * column(data, "v(dvdd)")


def error_while_high(error, high):
    """Largest error at the samples where vok is high, zero if it never is."""
    error = np.abs(np.asarray(error, dtype=float))
    high = np.asarray(high, dtype=bool)
    return float(error[high].max()) if np.any(high) else 0.0


def step(folder):
    data = read_wrdata(folder / "step.txt")
    check_record(data)
    steps = read_steps(folder / "steps.txt")
    time, vref = column(data, "time"), column(data, "v(vref)")
    high = vok_high(data)
    starts = sorted(steps.values())
    if not high[time < starts[0]].all():
        raise MeasureError("vok is low before the first step")

    # each stretch of the record is judged against the level it settles to
    final = np.empty_like(vref)
    before = time < starts[0]
    final[before] = final_value(time[before], vref[before], SETTLE_BAND_V / 4, time[0])
    figures = {}
    for name, start in steps.items():
        stop = next((later for later in starts if later > start), time[-1])
        kept = time < stop if stop < time[-1] else time <= stop
        level = final_value(time[kept], vref[kept], SETTLE_BAND_V / 4, start)
        figures[f"settle_{name}_us"] = settle_time(time[kept], vref[kept], start, SETTLE_BAND_V, final=level) * 1e6
        stretch = kept & (time >= start)
        final[stretch] = level
        figures[f"excursion_{name}_mv"] = float(np.abs(vref[stretch] - level).max()) * 1e3
    after = time >= starts[0]
    figures["peak_v"] = float(vref[after].max())
    figures["low_v"] = float(vref[after].min())
    figures["vok_err_mv"] = error_while_high(vref - final, high) * 1e3
    figures["vok_falls"] = float(rising_edges(~high))
    figures["restarts"] = float(kick_restarts(data))
    return figures


def nodvdd(folder):
    data = read_wrdata(folder / "nodvdd.txt")
    check_record(data)
    return {"vref_max_v": float(column(data, "v(vref)").max()), "vok_max_v": float(column(data, "v(vok)").max())}


def fall(folder):
    """vref's distance from its value before the fall at the instant vok falls, and vdda then."""
    data = read_wrdata(folder / "fall.txt")
    check_record(data)
    start = read_times(folder / "release.txt")["release"]
    time, vref = column(data, "time"), column(data, "v(vref)")
    vok, dvdd, vdda = column(data, "v(vok)"), column(data, "v(dvdd)"), column(data, "v(vdda)")
    before = time <= start
    if np.count_nonzero(before) < 2 or not np.all(vok[before] > 0.5 * dvdd[before]):
        raise MeasureError("vok is not high before the supply falls")
    settled = float(vref[before].mean())
    low = np.nonzero((time > start) & (vok < 0.5 * dvdd))[0]
    if low.size == 0:
        raise MeasureError("vok never falls while the supply falls")
    index = low[0]
    while_high = (time > start) & (time <= time[index])
    return {"vok_fall_err_mv": float(np.abs(vref[while_high] - settled).max()) * 1e3,
            "vok_fall_vdda_v": float(vdda[index])}


def brownout(folder):
    """Return from a collapse of vdda below the supply monitor's threshold, and vok's honesty over it."""
    data = read_wrdata(folder / "brownout.txt")
    check_record(data)
    times = read_times(folder / "collapse.txt")
    missing = {"fall", "rise"} - set(times)
    if missing:
        raise MeasureError(f"collapse.txt: no {', '.join(sorted(missing))} time")
    time, vref = column(data, "time"), column(data, "v(vref)")
    high = vok_high(data)
    if not high[time <= times["fall"]].all():
        raise MeasureError("vok is not high before the supply collapses")
    if not high[-1]:
        raise MeasureError("vok is low at the end of the record")

    release = times["release"]
    final = final_value(time, vref, SETTLE_BAND_V / 4, release)
    figures = {"settle_us": settle_time(time, vref, release, SETTLE_BAND_V, final=final) * 1e6,
               "vref_v": final,
               "peak_v": float(vref[time >= times["rise"]].max()),
               "vok_err_mv": error_while_high(vref - final, high) * 1e3}
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    figures["vok_falls"] = float(falls.size)
    if falls.size:
        figures["vok_fall_vdda_v"] = float(column(data, "v(vdda)")[falls[0] + 1])
        last_rise = np.nonzero(~high[:-1] & high[1:])[0][-1] + 1
        figures["vok_rise_us"] = (time[last_rise] - release) * 1e6
    figures["restarts"] = float(kick_restarts(data))
    return figures


# the rails that feed the macro's blocks; current that a device passes from one to another (the
# pass device, the filter, the core's driver) is counted where it is spent
SUPPLY_NETS = ("vdda", "dvdd", "xdut.vpre", "xdut.vtop", "xdut.xmacro.vcore")
# blocks by instance path inside the macro; the first that matches takes the device
BLOCKS = (("divider", ("xprereg.xr3_", "xprereg.xr4_")),
          ("core", ("xcore.", "xtrim.")),
          ("ota", ("xota.",)),
          ("prereg", ("xprereg.",)),
          ("startup", ("xstartup.",)),
          ("shifters", ("xls",)),
          ("filter", ("xfilter.",)))
MACRO_PATH = "xdut.xmacro."
# the currents that a transient does not serve (MOS gate and body) may leave this much unexplained
SPLIT_TOLERANCE_UA = 0.05
SPLIT_TOLERANCE_SHARE = 0.002


def read_listing(path):
    """Devices of the macro in ngspice's expanded listing: name and nodes, keyed by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    devices = {}
    for line in lines:
        number, colon, card = line.partition(" : ")
        if not colon or not number.strip().isdigit():
            continue
        fields = card.lower().split()
        if not fields or not fields[0][1:].startswith(".xdut."):
            continue
        name = fields[0]
        kind = name[0]
        if kind in "mq":
            count = 4
        elif kind in "rcbd":
            count = 2
        else:
            raise MeasureError(f"{path}: device {name} of a kind that the split does not read")
        nodes = fields[1:1 + count]
        if len(nodes) < count:
            raise MeasureError(f"{path}: device {name} has fewer than {count} nodes")
        if kind == "q" and ":" in nodes[3]:
            nodes = nodes[:3]
        devices[name] = nodes
    if not devices:
        raise MeasureError(f"{path}: names no device of the macro")
    return devices


def terminal_currents(name, nodes, current):
    """Current into each node of a device, from the vectors that savecurrents writes."""
    kind = name[0]
    if kind == "m":
        if "pfet" in name:
            # ngspice reports a PMOS drain current positive out of the drain
            into_drain = -current("id")
        elif "nfet" in name:
            into_drain = current("id")
        else:
            raise MeasureError(f"{name}: neither an nfet nor a pfet of the kit")
        pairs = ((nodes[0], into_drain), (nodes[2], -into_drain))
    elif kind == "q":
        pairs = tuple((node, current(terminal)) for node, terminal in zip(nodes, ("ic", "ib", "ie", "is")))
    else:
        flow = current("id" if kind == "d" else "i")
        pairs = ((nodes[0], flow), (nodes[1], -flow))
    flows = {}
    for node, flow in pairs:
        flows[node] = flows.get(node, 0.0) + flow
    return flows


def block_of(name):
    path = name[2:]
    if not path.startswith(MACRO_PATH):
        return "other"
    inner = path[len(MACRO_PATH):]
    for block, prefixes in BLOCKS:
        if inner.startswith(prefixes):
            return block
    return "other"


def current_split(devices, raw, total):
    """Current that each block draws from the supply rails, and the share of the total left over."""
    def mean_of(name):
        def current(terminal):
            vector = f"i(@{name}[{terminal}])"
            if vector not in raw:
                raise MeasureError(f"currents.raw: no {vector}")
            return float(np.mean(raw[vector]))
        return current

    split = {block: 0.0 for block, _ in BLOCKS}
    split["other"] = 0.0
    for name, nodes in devices.items():
        if not any(node in SUPPLY_NETS for node in nodes):
            continue
        flows = terminal_currents(name, nodes, mean_of(name))
        split[block_of(name)] += sum(flow for node, flow in flows.items() if node in SUPPLY_NETS)
    explained = sum(split.values())
    if abs(explained - total) > max(SPLIT_TOLERANCE_UA * 1e-6, SPLIT_TOLERANCE_SHARE * abs(total)):
        raise MeasureError(f"the blocks draw {explained * 1e6:.4f} uA, the supplies give {total * 1e6:.4f} uA")
    return split


def read_raw_vectors(path):
    """Every vector of an ASCII raw file of real values, keyed by name."""
    try:
        names, _, rows = read_raw_table(path)
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} points, a record needs two or more")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def iq(folder):
    """The active current by block, from the device currents at the end of the wake."""
    check_folder(folder)
    raw = read_raw_vectors(folder / "currents.raw")
    for name in ("i(vsup)", "i(vdvdd)"):
        if name not in raw:
            raise MeasureError(f"currents.raw: no {name}")
    total = -float(np.mean(raw["i(vsup)"] + raw["i(vdvdd)"]))
    split = current_split(read_listing(folder / "listing.txt"), raw, total)
    figures = {f"iq_{block}_ua": value * 1e6 for block, value in split.items()}
    figures["iq_split_total_ua"] = total * 1e6
    return figures


BENCHES = {"psrr": psrr, "ripple": ripple, "loop": loop, "wake": wake, "ramp": ramp, "step": step,
           "nodvdd": nodvdd, "fall": fall, "brownout": brownout,
           "iq": iq}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rigor_vref.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (MeasureError, SpiceError, OSError, ValueError, IndexError, KeyError) as error:
        print(f"{argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
