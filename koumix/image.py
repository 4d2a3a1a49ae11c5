"""Image rejection from the LO switching instants and the biquads' I/Q mismatch.

The quads are driven by a current, and adjacent LO pulses leave a gap in which no switch conducts.
The RF current of a gap charges the RF port, which loses it through the transconductor's output
resistance with the port's time constant and hands the rest to the next channel when its switch
closes. With a long time constant the four windows run from switch-off to switch-off and the rising
edges play no part.
"""

import math
from pathlib import Path

import numpy as np

from koumix import measure, raw

PHASES = (0, 90, 180, 270)
RAW_FILES = ("mc_ir_op.raw", "mc_ir_tran.raw", "mc_ir_ac_i.raw", "mc_ir_ac_q.raw", "mc_ir_ac_rf.raw")


def falling_instants(time, value, level):
    """Every instant at which the waveform falls through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise measure.MeasureError("waveform has fewer than two points or unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    above = value >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def switch_off_instants(waveforms, level, period, start, spread=1e-12, rising=False):
    """Mean switch-off instant of each phase, over every whole LO period after start.

    With rising set, the same for the switch-on instants, where each phase rises through level.

    waveforms maps each phase (0, 90, 180, 270) to (time, value). The instants come back in one
    period, from the first LO0 switch-off after start, with the later periods folded onto it. A
    phase that misses its quarter, or whose switch-off moves by more than spread from period to
    period, fails.
    """
    sign = -1 if rising else 1
    found = {
        phase: falling_instants(waveforms[phase][0], sign * np.asarray(waveforms[phase][1]), sign * level)
        for phase in PHASES
    }
    after = found[0][found[0] > start]
    if after.size == 0:
        raise measure.MeasureError(f"LO0 never crosses {level:.3f} V after {start:g} s")
    first = after[0]
    stop = min(np.asarray(waveforms[phase][0])[-1] for phase in PHASES)

    instants, periods = [], 0
    while first + periods * period + 3 * period / 4 + period / 8 < stop:
        periods += 1
    if periods < 2:
        raise measure.MeasureError("the run holds fewer than two whole LO periods after the start")
    for step, phase in enumerate(PHASES):
        folded = []
        for count in range(periods):
            expected = first + count * period + step * period / 4
            near = found[phase][np.abs(found[phase] - expected) < period / 8]
            if near.size != 1:
                raise measure.MeasureError(f"LO{phase} crosses {near.size} times near {expected:.4g} s, not once")
            folded.append(near[0] - count * period)
        folded = np.array(folded)
        if folded.max() - folded.min() > spread:
            raise measure.MeasureError(
                f"LO{phase} switching moves by {(folded.max() - folded.min()) * 1e12:.2f} ps from period to period")
        instants.append(folded.mean())
    return tuple(instants)


def window(start, stop, period):
    """Fundamental coefficient of a unit window over [start, stop]: (1/T) of the integral of exp(-j w t)."""
    omega = 2 * math.pi / period
    return (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega * period)


def phasors(off, period, biquad_ratio=1.0):
    """I and Q baseband phasors for RF above the LO, each phase collecting from the previous switch-off to its own.

    biquad_ratio is the Q biquad's transimpedance over the I biquad's at the baseband frequency.
    A correct receiver gives Q = j I.
    """
    off0, off90, off180, off270 = off
    if not off0 < off90 < off180 < off270 < off0 + period:
        raise measure.MeasureError("the switch-off instants are not in LO order within one period")
    in_phase = window(off270 - period, off0, period) - window(off90, off180, period)
    quadrature = window(off0, off90, period) - window(off180, off270, period)
    return np.conj(in_phase), np.conj(quadrature) * biquad_ratio


def gaps(off, on, period):
    """Time from each phase's switch-on back to the previous phase's switch-off, negative for an overlap."""
    previous = [off[3] - period] + list(off[:3])
    return [stop - (stop - start) % period - before for before, start, stop in zip(previous, on, off)]


def port_shares(time, lo, level, beta, resistance, capacitance, period):
    """Baseband share that each phase takes of a unit RF current at the LO frequency.

    The RF port (one side) is a capacitance with the transconductor's output resistance, and each
    phase's switch a conductance beta (V_LO - level) towards its virtual ground while its gate is
    above level. time is a uniform grid over exactly one LO period and lo maps each phase to its
    gate voltage on that grid. The port is solved in its periodic steady state, so the share of a
    phase counts its own pulse, the charge left from the gap before it and what its switch loses
    to the port while it conducts weakly.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if time.size < 100 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise measure.MeasureError("the port needs a uniform grid of 100 points or more")
    if abs(time[-1] + step - time[0] - period) > 1e-3 * period:
        raise measure.MeasureError("the grid does not span exactly one LO period")
    if min(beta, resistance, capacitance) <= 0:
        raise measure.MeasureError("beta, resistance and capacitance must be positive")
    middle = time + step / 2
    conductance = {phase: beta * np.clip(np.interp(middle, time, lo[phase], period=period) - level, 0, None)
                   for phase in PHASES}
    total = 1 / resistance + sum(conductance.values())
    decay = np.exp(-total * step / capacitance)
    settled = np.exp(2j * math.pi * middle / period) / total
    spread = capacitance / (total * step) * (1 - decay)

    # exact within a step of constant conductance, so a strong switch that empties the port at
    # once delivers exactly the charge that the port held
    def sweep(start):
        value = np.empty(time.size, dtype=complex)
        voltage = start
        for index in range(time.size):
            value[index] = settled[index] + (voltage - settled[index]) * spread[index]
            voltage = settled[index] + (voltage - settled[index]) * decay[index]
        return value, voltage

    _, end = sweep(0j)
    start = end / (1 - np.prod(decay))
    voltage, _ = sweep(start)
    return [np.sum(conductance[phase] * voltage) * step / period for phase in PHASES]


def port_phasors(shares, biquad_ratio=1.0):
    """I and Q phasors from the four phases' shares, with Q through the biquads' ratio."""
    lo0, lo90, lo180, lo270 = shares
    return lo0 - lo180, (lo90 - lo270) * biquad_ratio


def ideal_offsets(instants, period):
    """Each switch-off instant against its ideal place, a quarter period apart about their mean."""
    late = np.asarray(instants) - np.arange(4) * period / 4
    return tuple(late - late.mean())


def figures(off, period, biquad_ratio):
    """Image rejection of the switch-off windows and its error terms, in the convention of measure.image_rejection_db."""
    in_phase, quadrature = phasors(off, period)
    lo_ratio = quadrature / in_phase
    result = {
        "ir_db": measure.image_rejection_db(*phasors(off, period, biquad_ratio)),
        "lo_gain_error_db": 20 * math.log10(abs(lo_ratio)),
        "lo_phase_error_deg": math.degrees(np.angle(lo_ratio)) - 90,
        "bq_gain_error_db": 20 * math.log10(abs(biquad_ratio)),
        "bq_phase_error_deg": math.degrees(np.angle(biquad_ratio)),
    }
    for phase, offset in zip(PHASES, ideal_offsets(off, period)):
        result[f"lo_off{phase}_ps"] = offset * 1e12
    return result


def port_admittance(path, frequency):
    """Resistance and capacitance of one side of the RF port, from a unit differential AC current."""
    plot = raw.last(path, "ac")
    spot = np.nonzero(np.isclose(np.real(plot["frequency"]), frequency, rtol=1e-6))[0]
    if spot.size != 1:
        raise measure.MeasureError(f"{path} has no single point at {frequency:g} Hz")
    impedance = complex(plot["v(rfp)"][spot[0]] - plot["v(rfn)"][spot[0]])
    if not np.isfinite(impedance) or impedance == 0:
        raise measure.MeasureError(f"{path}: the RF port gives no response")
    admittance = 2 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise measure.MeasureError(f"{path}: the RF port is not a resistor and a capacitor ({impedance:.4g} ohm)")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def sample_figures(sample, period):
    """Image rejection of one sample through the switched port, with its error terms."""
    shares = port_shares(sample["grid"], sample["lo"], sample["level"], sample["beta"],
                         sample["resistance"], sample["capacitance"], period)
    in_phase, quadrature = port_phasors(shares)
    lo_ratio = quadrature / in_phase
    ratio = sample["ratio"]
    whole = port_phasors(shares, ratio)
    result = {
        "ir_db": measure.image_rejection_db(*whole),
        "q_gain_error_db": 20 * math.log10(abs(whole[1] / whole[0])),
        "q_phase_error_deg": math.degrees(np.angle(whole[1] / whole[0])) - 90,
        "lo_gain_error_db": 20 * math.log10(abs(lo_ratio)),
        "lo_phase_error_deg": math.degrees(np.angle(lo_ratio)) - 90,
        "bq_gain_error_db": 20 * math.log10(abs(ratio)),
        "bq_phase_error_deg": math.degrees(np.angle(ratio)),
    }
    windows = figures(sample["off"], period, ratio)
    result["window_ir_db"] = windows["ir_db"]
    result.update({name: value for name, value in windows.items() if name.startswith("lo_off")})
    for phase, gap in zip(PHASES, gaps(sample["off"], sample["on"], period)):
        result[f"gap{phase}_ps"] = gap * 1e12
    return result


def bar_db(environment, name="SIGNOFF_IR_BAR_DB"):
    """The bar that a sample is held to, from the environment."""
    text = environment.get(name)
    if text is None:
        raise measure.MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} = {text!r} is not finite")
    return value


def meets(ir_db, bar):
    if math.isnan(ir_db) or math.isnan(bar):
        raise measure.MeasureError("image rejection or bar is not a number")
    return 1 if ir_db >= bar else 0


def switch_level(path):
    """Switch level (the replica's gate, repg) and the switch threshold above vcm, from an operating point."""
    point = raw.last(path)
    level = float(np.real(point["v(repg)"][0]))
    return level, level - float(np.real(point["v(vcmt)"][0]))


def switch_beta(path, level, current=100e-6, supply="v(vdd_core)"):
    """On-resistance of one switch at full gate drive, and its beta above the switch level."""
    point = raw.last(path)
    resistance = (float(np.real(point["v(rond)"][0])) - float(np.real(point["v(vcmt)"][0]))) / current
    drive = float(np.real(point[supply][0])) - level
    if resistance <= 0 or drive <= 0:
        raise measure.MeasureError(f"{path}: no on-resistance ({resistance:.4g} ohm at {drive:.3f} V of drive)")
    return resistance, 1 / (resistance * drive)


def last_period(waveforms, period, stop, points=5000):
    """The LO gate voltages over the last whole period before stop, on a uniform grid."""
    grid = stop - period + np.arange(points) * period / points
    lo = {}
    for phase in PHASES:
        time, value = (np.asarray(part, dtype=float) for part in waveforms[phase])
        if time[0] > grid[0] or time[-1] < grid[-1]:
            raise measure.MeasureError(f"LO{phase} does not cover the last period before {stop:g} s")
        lo[phase] = np.interp(grid, time, value)
    return grid, lo


def biquad_ratio(in_phase_path, quadrature_path, frequency):
    """Q over I transimpedance, from two AC runs that each drive the test current into one biquad."""
    responses = []
    for path, channel in ((in_phase_path, "i"), (quadrature_path, "q")):
        plot = raw.last(path, "ac")
        spot = np.nonzero(np.isclose(np.real(plot["frequency"]), frequency, rtol=1e-6))[0]
        if spot.size != 1:
            raise measure.MeasureError(f"{path} has no single point at {frequency:g} Hz")
        response = plot[f"v(out{channel}p)"][spot[0]] - plot[f"v(out{channel}n)"][spot[0]]
        if not np.isfinite(response) or response == 0:
            raise measure.MeasureError(f"{path}: the {channel.upper()} biquad gives no response")
        responses.append(complex(response))
    return responses[1] / responses[0]


def lo_waveforms(plot, stop, prefix="xcore"):
    time = plot["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the transient ends at {time[-1]:g} s, short of {stop:g} s")
    return {phase: (time, plot[f"v({prefix}.lo{phase})"]) for phase in PHASES}


def read_sample(folder, period, start, stop, frequency):
    """Everything that the image rejection of one mc_ir run needs, from its raw files."""
    folder = Path(folder)
    operating, transient, in_phase, quadrature, port = (folder / name for name in RAW_FILES)
    level, vth = switch_level(operating)
    ron, beta = switch_beta(operating, level)
    resistance, capacitance = port_admittance(port, 1 / period)
    waveforms = lo_waveforms(raw.last(transient, "transient"), stop)
    grid, lo = last_period(waveforms, period, stop)
    return {
        "level": level,
        "vth": vth,
        "ron": ron,
        "beta": beta,
        "resistance": resistance,
        "capacitance": capacitance,
        "grid": grid,
        "lo": lo,
        "off": switch_off_instants(waveforms, level, period, start),
        "on": switch_off_instants(waveforms, level, period, start, rising=True),
        "ratio": biquad_ratio(in_phase, quadrature, frequency),
    }
