import argparse
import os
import sys

import numpy as np

from measure import ctrl_leakage
from measure.post import report
from measure.stress import read_show_tables, terminal_voltages, worst_device
from measure.waveform import MeasurementError, read_columns

COLUMNS = ("time", "v(en)", "v(echo)", "v(bias_en)", "v(rf_en)", "v(ready)", "supply", "iref", "cm_i", "cm_q")
SETTLED = 0.05        # band around the final value
AVERAGE_S = 5e-6      # supply average ahead of the second wake
FINAL_S = 1e-6        # the final value must hold over this span at the record's end
FINAL_DRIFT = 0.005   # and move no more than this share of itself there
AWAKE_GUARD_S = 20e-9 # the awake values end this long before EN falls
ECHO_S = 5e-9         # the EN echo follows EN within this
SHOWN_LEAKERS = 8
RATING_V = 1.95
TABLE_MARK = "POWER-DOWN DEVICES"

# LOGIC LIBERTY
# The control logic's Liberty at each process, the one at or above the corner's temperature,
# so that its leakage is never the kinder one.
LOGIC_LIBERTY = {
    "tt": ((25.0, "tt_025C_1v80"), (100.0, "tt_100C_1v80")),
    "ss": ((-40.0, "ss_n40C_1v60"), (100.0, "ss_100C_1v60")),
    "ff": ((-40.0, "ff_n40C_1v95"), (100.0, "ff_100C_1v95")),
}


def edges(time, signal, rising=True):
    """Times at which a logic waveform crosses half its swing, linearly interpolated."""
    threshold = 0.5 * (np.max(signal) + np.min(signal))
    above = signal > threshold
    step = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    crossings = []
    for index in step:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return crossings


def check_echo(time, enable, echo):
    """The EN echo must repeat EN's edges, or the vector bit order is not what the bench assumes."""
    for rising in (True, False):
        wanted, seen = edges(time, enable, rising), edges(time, echo, rising)
        if len(wanted) != len(seen) or any(not 0 <= after - before <= ECHO_S for before, after in zip(wanted, seen)):
            raise MeasurementError("the EN echo does not follow EN, so the logic's vector bit order is wrong")


def first_after(crossings, start, name):
    later = [value for value in crossings if value >= start]
    if not later:
        raise MeasurementError(f"{name} never rises after {start * 1e6:.3f} us")
    return later[0]


def final_value(time, signal, name):
    """Value at the record's end, which must have stopped moving."""
    tail = time >= time[-1] - FINAL_S
    final = float(signal[-1])
    if final == 0 or np.ptp(signal[tail]) > FINAL_DRIFT * abs(final):
        raise MeasurementError(f"{name} is still moving at the end of the record")
    return final


def settle_time(time, signal, final, start):
    """Last moment after start at which the signal lies outside the band around its final value."""
    outside = np.abs(signal - final) > SETTLED * abs(final)
    index = np.flatnonzero(outside & (time >= start))
    if index.size == 0:
        return start
    last = index[-1]
    if last + 1 >= time.size:
        raise MeasurementError("the record ends outside the settling band")
    edge = final + np.sign(signal[last] - final) * SETTLED * abs(final)
    fraction = (edge - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def bias_settle(time, reference, final, bias, rf):
    """Settling of the bias reference alone, between BIAS_EN and RF_EN rising.

    RF_EN loads the core when the outputs' gate line joins it, so only the time before
    that edge tells how long the bias phase must last.
    """
    phase = time < rf
    if abs(reference[phase][-1] - final) > SETTLED * abs(final):
        raise MeasurementError("the bias reference had not settled when RF_EN rose")
    return settle_time(time[phase], reference[phase], final, bias)


def awake_value(time, signal, stop, name):
    """Mean over the last FINAL_S before stop, which must have stopped moving."""
    window = (time >= stop - FINAL_S) & (time < stop)
    if time[0] > stop - FINAL_S or np.count_nonzero(window) < 2:
        raise MeasurementError(f"too few points to read {name} awake")
    values = signal[window]
    value = float(np.mean(values))
    if value == 0 or np.ptp(values) > FINAL_DRIFT * abs(value):
        raise MeasurementError(f"{name} is still moving before EN falls")
    return value


def check_wake(awake, asleep, final, name):
    """A wake-up shows a block returning only if power-down moved it out of the band around
    its awake value and the wake brought it back inside."""
    if abs(asleep - awake) <= SETTLED * abs(awake):
        raise MeasurementError(f"{name} stays within {SETTLED:.0%} of its awake value in power-down, "
                               "so its settling shows nothing")
    if abs(final - awake) > SETTLED * abs(awake):
        raise MeasurementError(f"{name} ends at {final:.4g}, not within {SETTLED:.0%} of its awake value {awake:.4g}")


def mean_over(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if time[0] > start or np.count_nonzero(window) < 2:
        raise MeasurementError("too few points to average the power-down current")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def wake_figures(columns):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise MeasurementError(f"columns missing: {' '.join(missing)}")
    time = columns["time"]
    check_echo(time, columns["v(en)"], columns["v(echo)"])

    # SEQUENCE
    enable = edges(time, columns["v(en)"])
    if len(enable) != 2 or len(edges(time, columns["v(en)"], rising=False)) != 1:
        raise MeasurementError("EN does not rise, fall and rise again")
    wake = enable[1]
    bias = first_after(edges(time, columns["v(bias_en)"]), wake, "BIAS_EN")
    rf = first_after(edges(time, columns["v(rf_en)"]), bias, "RF_EN")
    ready = first_after(edges(time, columns["v(ready)"]), rf, "READY")

    # POWER-DOWN
    supply = mean_over(time, columns["supply"], wake - AVERAGE_S, wake)

    # AWAKE VALUES
    # The end of the first wake, just before EN falls, sets the values that the second
    # wake must return to.
    sleep = edges(time, columns["v(en)"], rising=False)[0] - AWAKE_GUARD_S
    awake = {name: awake_value(time, columns[name], sleep, name) for name in ("iref", "cm_i", "cm_q", "supply")}

    # WAKE-UP
    finals = {name: final_value(time, columns[name], name) for name in ("iref", "cm_i", "cm_q", "supply")}
    asleep = {name: float(columns[name][np.flatnonzero(time < wake)[-1]]) for name in finals}
    for name in finals:
        check_wake(awake[name], asleep[name], finals[name], name)
    settled = {name: settle_time(time, columns[name], finals[name], wake) for name in ("iref", "cm_i", "cm_q")}
    if finals["iref"] <= 0:
        raise MeasurementError("the bias reference ends at or below zero")
    rf_settle = max(settled["cm_i"], settled["cm_q"]) - rf
    if rf_settle < 0:
        raise MeasurementError(f"the IF common modes settle {-rf_settle * 1e6:.3f} us before RF_EN rises")
    wake_s = max(settled.values()) - wake
    return {
        "pd_analog_ua": supply * 1e6,
        "wake_us": wake_s * 1e6,
        "iref_wake_ua": finals["iref"] * 1e6,
        "ready_us": (ready - wake) * 1e6,
        "ready_after_wake_us": (ready - wake - wake_s) * 1e6,
        "bias_settle_us": (bias_settle(time, columns["iref"], finals["iref"], bias, rf) - bias) * 1e6,
        "rf_settle_us": rf_settle * 1e6,
        "if_common_v": min(finals["cm_i"], finals["cm_q"]),
        "supply_awake_ma": awake["supply"] * 1e3,
    }


def power_down_table(lines):
    """The device table printed in power-down, which follows the bench's mark in the log."""
    for index, line in enumerate(lines):
        if line.strip() == TABLE_MARK:
            return read_show_tables(lines[index + 1:])
    raise MeasurementError("no power-down device table in the log")


def leakers(devices, count=SHOWN_LEAKERS):
    ranked = sorted(devices, key=lambda name: (-abs(devices[name]["id"]), name))
    return [(name, abs(devices[name]["id"])) for name in ranked[:count]]


def over_rating(devices, rating=RATING_V):
    return sorted(name for name, values in devices.items() if max(map(abs, terminal_voltages(values).values())) > rating)


def logic_liberty(process, temp):
    """The sky130_fd_sc_hd Liberty that stands for the logic at this process and temperature."""
    if process not in LOGIC_LIBERTY:
        raise MeasurementError(f"no sky130_fd_sc_hd Liberty for process {process}")
    for limit, name in LOGIC_LIBERTY[process]:
        if temp <= limit:
            return os.path.join(ctrl_leakage.LIBRARIES, f"sky130_fd_sc_hd__{name}.lib")
    raise MeasurementError(f"no sky130_fd_sc_hd Liberty at or above {temp:g} C for process {process}")


# The kit has no sky130_fd_sc_hd Liberty at sf or fs, so the logic there takes the leakier of
# its ss and ff Liberty at the same temperature.
SKEWED = {"sf": ("ss", "ff"), "fs": ("ss", "ff")}


def logic_leakage_ua(folder):
    """The control logic's leakage at this run's corner, from its synthesised netlist."""
    try:
        process, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the corner's process and temperature are not given: {error}") from error
    values = {}
    for standin in SKEWED.get(process, (process,)):
        liberty = logic_liberty(standin, temp)
        work = os.path.join(folder, f"ctrl_leakage_{standin}" if process in SKEWED else "ctrl_leakage")
        values[liberty] = ctrl_leakage.leakage_ua(liberty, ctrl_leakage.nominal_voltage(liberty), work)
    liberty = max(values, key=lambda name: (values[name], name))
    print(f"power: control logic leakage {values[liberty]:.6g} uA from {os.path.basename(liberty)}")
    return values[liberty]


def power_figures(wave, log, logic_ua=None):
    figures = wake_figures(read_columns(wave))
    with open(log) as handle:
        devices = power_down_table(handle.read().splitlines())
    name, pair, value = worst_device(devices)
    figures["pd_settled_device_vmax_v"] = value
    print(f"power: largest device voltage in power-down {value:.4f} V on {name} across {pair}")
    print(f"power: {len(over_rating(devices))} of {len(devices)} devices hold more than {RATING_V} V in power-down")
    for name, current in leakers(devices):
        print(f"power: power-down drain current {current * 1e9:.3f} nA in {name}")

    # LOGIC LEAKAGE
    # The control logic's own leakage comes from its synthesised netlist, not from this bench.
    if logic_ua is None:
        logic_ua = logic_leakage_ua(os.path.dirname(wave))
    figures["pd_logic_ua"] = logic_ua
    figures["pd_supply_ua"] = figures["pd_analog_ua"] + logic_ua
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default="power_wave.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--logic-ua", type=float,
                        help="control logic leakage with its clock stopped, in place of synthesising it at the corner")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave, log = os.path.join(folder, args.wave), os.path.join(folder, args.log)
    return report("power", lambda: power_figures(wave, log, args.logic_ua))


if __name__ == "__main__":
    sys.exit(main())
