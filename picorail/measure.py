"""Figures computed from ngspice output: loop gain by double injection and load-step response."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


# RAW DATA

def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with `columns` vectors; returns x and a list of y arrays.

    wrdata writes each vector as an (x, y) pair of columns, or (x, re, im) for complex data.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.size == 0:
        raise MeasureError(f"{path} holds no data")
    width = data.shape[1]
    if width == 2 * columns:
        step, complex_data = 2, False
    elif width == 3 * columns:
        step, complex_data = 3, True
    else:
        raise MeasureError(f"{path} has {width} columns, expected {2 * columns} or {3 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: the sweep variable is not increasing")
    values = []
    for index in range(columns):
        base = index * step
        if complex_data:
            values.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            values.append(data[:, base + 1])
    return x, values


def record(time, values, what):
    """time and values as float arrays, checked to be one matching, finite record of two or more samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"the record needs matching time and {what} arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds a non-finite value")
    return time, values


# LOOP GAIN

def loop_gain(v_driver_vinj, i_vinj_iinj):
    """Loop gain T from a voltage-injection and a current-injection run at one break.

    The injection source Vinj has its positive end on the loop input (vsense) and its negative end
    on the driving node (vout); the current source injects into the driving node.
    v_driver_vinj: v(vout) with Vinj at 1 and Iinj at 0.
    i_vinj_iinj: i(Vinj) with Vinj at 0 and Iinj at 1.
    Returns T with the negative-feedback sign positive.
    """
    v_driver = np.asarray(v_driver_vinj, dtype=complex)
    i_probe = np.asarray(i_vinj_iinj, dtype=complex)
    voltage_ratio = -v_driver / (v_driver + 1.0)
    current_ratio = (1.0 + i_probe) / (-i_probe)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity-gain crossing, and the frequency of that crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    crossings = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls through unity in the swept range")
    worst = None
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180.0 + math.degrees(angle)
        margin = (margin + 180.0) % 360.0 - 180.0
        if worst is None or margin < worst[0]:
            worst = (margin, math.exp(log_f))
    return worst


def gain_at(frequency, gain, at):
    """Complex loop gain at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    log_f = np.log(frequency)
    real = np.interp(math.log(at), log_f, np.real(gain))
    imag = np.interp(math.log(at), log_f, np.imag(gain))
    return complex(real, imag)


# LOAD STEP

def load_step(time, vout, rise_start, fall_start, settle_window=100e-9, band=0.01):
    """Droop, overshoot and recovery times of a load step up at rise_start and down at fall_start."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not time[0] < rise_start < fall_start < time[-1]:
        raise MeasureError("the load edges lie outside the record")
    if fall_start - rise_start <= settle_window or time[-1] - fall_start <= settle_window:
        raise MeasureError("no settled window after an edge")

    def average(start, stop):
        chosen = (time >= start) & (time <= stop)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"too few points between {start} and {stop} s")
        return float(np.mean(vout[chosen]))

    def recovery(edge, stop, final):
        chosen = (time >= edge) & (time <= stop)
        outside = np.nonzero(np.abs(vout[chosen] - final) > band)[0]
        if outside.size == 0:
            return 0.0
        last = np.nonzero(chosen)[0][outside[-1]]
        if last + 1 >= time.size or time[last + 1] > stop:
            raise MeasureError("VOUT never settles within the band before the next edge")
        return float(time[last + 1] - edge)

    light = average(rise_start - settle_window, rise_start)
    heavy = average(fall_start - settle_window, fall_start)
    final = average(time[-1] - settle_window, time[-1])
    during_heavy = (time >= rise_start) & (time <= fall_start)
    after_fall = time >= fall_start
    droop = 1e3 * (light - float(np.min(vout[during_heavy])))
    overshoot = 1e3 * (float(np.max(vout[after_fall])) - heavy)
    return {
        "droop_mv": droop,
        "overshoot_mv": overshoot,
        "excursion_mv": max(droop, overshoot),
        "recovery_rise_ns": 1e9 * recovery(rise_start, fall_start, heavy),
        "recovery_fall_ns": 1e9 * recovery(fall_start, time[-1], final),
    }


# LOAD TRAIN

def first_move(time, signal, start, stop, step, direction):
    """Time after start at which signal first stands step beyond its own extreme since start.

    direction +1 looks for a rise above the lowest value so far, -1 for a fall below the highest.
    The crossing is interpolated between samples.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("the record needs matching time and signal arrays")
    if direction not in (1, -1) or step <= 0:
        raise MeasureError("a move needs a positive step and a direction of +1 or -1")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the record")
    chosen = (time >= start) & (time <= stop)
    window_time = time[chosen]
    moved = direction * signal[chosen]
    distance = moved - np.minimum.accumulate(moved)
    beyond = np.nonzero(distance >= step)[0]
    if beyond.size == 0:
        raise MeasureError(f"the signal never moves {step} in the window")
    index = beyond[0]
    if index == 0:
        return 0.0
    share = (step - distance[index - 1]) / (distance[index] - distance[index - 1])
    crossing = window_time[index - 1] + share * (window_time[index] - window_time[index - 1])
    return float(crossing - start)


def load_train(time, vout, light_window, heavy_window, start, period, width, count, band=0.01):
    """Worst droop and overshoot over a train of load steps, each against a settled reference.

    The train's rising edges start at start + k * period (k = 0 to count - 1) and its falling edges
    width later. The droop after each rising edge is taken against the settled light-load VOUT, the
    mean over light_window, and the overshoot after each falling edge against the settled heavy-load
    VOUT, the mean over heavy_window. Both windows are quiet phases before the train, so a drift
    that the train pumps up counts in full. An edge's window runs from its own start to the start
    of the next edge. Edges are numbered from 1.
    """
    time, vout = record(time, vout, "VOUT")
    if count < 1 or not 0 < width < period:
        raise MeasureError("the train needs at least one edge pair, each high for less than a period")
    rises = start + period * np.arange(count)
    falls = rises + width
    ends = rises + period
    if not time[0] <= min(light_window[0], heavy_window[0]):
        raise MeasureError("a reference window starts before the record")
    if max(light_window[1], heavy_window[1]) > start:
        raise MeasureError("a reference window reaches into the train")
    if ends[-1] > time[-1]:
        raise MeasureError("the record ends before the last edge has had its window")

    def settled(window, name):
        first, last = window
        chosen = (time >= first) & (time <= last)
        if first >= last or np.count_nonzero(chosen) < 2:
            raise MeasureError(f"too few points in the {name} window")
        level = float(np.mean(vout[chosen]))
        if np.max(np.abs(vout[chosen] - level)) > band:
            raise MeasureError(f"VOUT is not settled within {band * 1e3:g} mV in the {name} window")
        return level

    def extreme(first, last, pick):
        chosen = (time >= first) & (time <= last)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"too few points between {first} and {last} s")
        return float(pick(vout[chosen]))

    light = settled(light_window, "light-load")
    heavy = settled(heavy_window, "heavy-load")
    droops = [light - extreme(rise, fall, np.min) for rise, fall in zip(rises, falls)]
    overshoots = [extreme(fall, end, np.max) - heavy for fall, end in zip(falls, ends)]
    worst_droop = int(np.argmax(droops))
    worst_overshoot = int(np.argmax(overshoots))
    return {
        "train_droop_mv": 1e3 * droops[worst_droop],
        "train_overshoot_mv": 1e3 * overshoots[worst_overshoot],
        "train_droop_edge": worst_droop + 1,
        "train_overshoot_edge": worst_overshoot + 1,
    }


# MODES

def wake(time, vout, start, stop, band=0.01, final_window=1e-6):
    """Wake time and peak of VOUT after an enable edge at start, against its settled value at stop.

    The settled value is the mean over the final_window before stop, where VOUT must stay within a
    quarter of the band. The wake time runs from start
    until VOUT last enters the band (a fraction of the settled value) for good, interpolated between
    samples; the peak is the highest VOUT from start to stop.
    """
    time, vout = record(time, vout, "VOUT")
    if not time[0] <= start < stop - final_window <= time[-1] or stop > time[-1]:
        raise MeasureError(f"the wake from {start} to {stop} s lies outside the record")
    tail = (time >= stop - final_window) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points to settle on before the end of the wake")
    final = float(np.mean(vout[tail]))
    if final <= 0:
        raise MeasureError(f"VOUT settles at {final:.4g} V, not above ground")
    if np.ptp(vout[tail]) > band * final / 4:
        raise MeasureError("VOUT still moves in its settling window")
    chosen = np.nonzero((time >= start) & (time <= stop))[0]
    limit = band * final
    error = np.abs(vout[chosen] - final)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        if last + 1 >= chosen.size or time[chosen[last + 1]] >= stop - final_window:
            raise MeasureError("VOUT is not within the band before its settling window")
        below, above = chosen[last], chosen[last + 1]
        share = (error[last] - limit) / (error[last] - error[last + 1])
        settle = float(time[below] + share * (time[above] - time[below]) - start)
    return {"wake_s": settle, "peak_v": float(np.max(vout[chosen])), "final_v": final}


def falling_edges(time, signal, level):
    """Times at which signal falls through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("the record needs matching time and signal arrays")
    crossing = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    share = (signal[crossing] - level) / (signal[crossing] - signal[crossing + 1])
    return time[crossing] + share * (time[crossing + 1] - time[crossing])


def time_above(time, signal, level):
    """Total time that signal stands above level, each sample interval split where it crosses."""
    time, signal = record(time, signal, "signal")
    first, second = signal[:-1] - level, signal[1:] - level
    span = np.diff(time)
    both = (first > 0) & (second > 0)
    total = float(np.sum(span[both]))
    crossing = (first > 0) != (second > 0)
    share = np.where(first[crossing] > 0, first[crossing], second[crossing]) / np.abs(first[crossing] - second[crossing])
    return total + float(np.sum(share * span[crossing]))
