"""The compiled baseband model in ngspice: its decks, and the figures that the benches read from it."""

import math
from pathlib import Path

import numpy as np

from koumix import iip2, measure, raw, spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "koumix.osdi"
PARAMETERS = ("gm", "eta", "rf", "f0", "q", "gain_q", "phase_q", "a2i", "a2q", "en", "fc")

# the model has no switching, so its blocker runs can afford ramps and settling long enough that
# the beat's ring in the biquad is gone from the windows, at every offset from 5 to 50 MHz
SETTLED = dict(reference=1e-6, window=1e-6, ramp=0.5e-6, settle=2.5e-6)
MAX_STEP_S = 0.1e-9
# the model is small, so its decks afford tolerances far under the microvolt shifts that they read
OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15"

BLOCKER = """.func envelope(x) {{(0.42 * x - 0.5 / (2 * pi) * sin(2 * pi * x) + 0.08 / (4 * pi) * sin(4 * pi * x)) / 0.42}}
.func level(t) {{t < {rise1:.9e} ? 0 : t < {rise1:.9e} + {ramp:.9e} ? {level1:.9e} * envelope((t - {rise1:.9e}) / {ramp:.9e}) :
+ t < {rise2:.9e} ? {level1:.9e} : t < {rise2:.9e} + {ramp:.9e} ?
+ {level1:.9e} + ({level2:.9e} - {level1:.9e}) * envelope((t - {rise2:.9e}) / {ramp:.9e}) : {level2:.9e}}}"""


def schedule(offset_hz):
    """The model's blocker schedule for a blocker offset_hz above the LO."""
    return iip2.Schedule(beat=offset_hz, **SETTLED)


def model_line(parameters):
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise measure.MeasureError(f"the model has no parameter {', '.join(unknown)}")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"model parameter {name} = {value!r} is not finite")
    return ".model kmx koumix " + " ".join(f"{name}={value:.9e}" for name, value in parameters.items())


def run(folder, name, parameters, sources, analyses, osdi=OSDI):
    """Run the model with the given sources on ei and eq; each analysis writes its own plot. Returns the plots."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise spice.SpiceError(f"{osdi} is missing: make model compiles it")
    folder = Path(folder)
    lines = [f"* koumix model, {name}", ".control", f"pre_osdi {osdi}", ".endc", OPTIONS, model_line(parameters),
             *sources, "nrx ei eq oi oq kmx", ".control", "set num_threads=1"]
    files = []
    for index, analysis in enumerate(analyses):
        files.append(folder / f"{name}_{index}.raw")
        files[-1].unlink(missing_ok=True)
        # ngspice's parser takes eq for its equality operator, so v(eq) can't be written
        lines += [analysis, f"write {files[-1].name} v(oi) v(oq)"]
    lines += [".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    spice.run(path, folder)
    return [raw.last(item) for item in files]


def phasors(folder, parameters, frequency, name="model_ac", osdi=OSDI):
    """I and Q output phasors for a unit tone frequency above the LO: the envelope turns as exp(+j w t)."""
    sources = ["vi ei 0 dc 0 ac 1 0", "vq eq 0 dc 0 ac 1 -90"]
    (plot,) = run(folder, name, parameters, sources, [f"ac lin 1 {frequency:.9e} {frequency:.9e}"], osdi)
    return complex(plot["v(oi)"][0]), complex(plot["v(oq)"][0])


def image_rejection_db(folder, parameters, frequency=1e6, osdi=OSDI):
    """Image rejection of the model's outputs at frequency, in the receiver's convention."""
    return measure.image_rejection_db(*phasors(folder, parameters, frequency, "model_ir", osdi))


def dc_gain(folder, parameters, osdi=OSDI):
    """Differential output over the envelope's I part at DC, each channel: I, and the Q output for the Q part."""
    found = {}
    for channel, sources in (("i", ["vi ei 0 dc 1m", "vq eq 0 dc 0"]), ("q", ["vi ei 0 dc 0", "vq eq 0 dc 1m"])):
        (plot,) = run(folder, f"model_dc_{channel}", parameters, sources, ["op"], osdi)
        found[channel] = abs(float(np.real(plot[f"v(o{channel})"][0]))) / 1e-3
    return found


def blocker_plot(folder, parameters, offset_hz, levels_dbm, name="model_blocker", osdi=OSDI):
    """Transient of the model under a CW blocker offset_hz above the LO, stepped to each level in turn."""
    timing = schedule(offset_hz)
    level1, level2 = (iip2.emf_amplitude(level) for level in levels_dbm)
    rise1, rise2 = timing.rises
    blocker = BLOCKER.format(rise1=rise1, rise2=rise2, ramp=timing.ramp, level1=level1, level2=level2)
    sources = [*blocker.splitlines(),
               f"bi ei 0 v = level(time) * cos(2 * pi * {offset_hz:.9e} * time)",
               f"bq eq 0 v = level(time) * sin(2 * pi * {offset_hz:.9e} * time)"]
    (plot,) = run(folder, name, parameters, sources, [f"tran {MAX_STEP_S:.3e} {timing.stop:.9e} 0 {MAX_STEP_S:.3e}"], osdi)
    return plot, timing


def blocker_shifts(folder, parameters, offset_hz=iip2.BEAT_HZ, levels_dbm=iip2.LEVELS_DBM, osdi=OSDI):
    """Each channel's DC shift at the two blocker levels, read by the IIP2 bench's own windows."""
    plot, timing = blocker_plot(folder, parameters, offset_hz, levels_dbm, osdi=osdi)
    return {channel: iip2.shifts(plot["time"], np.real(plot[f"v(o{channel})"]), timing) for channel in ("i", "q")}


def noise(folder, parameters, frequencies, output="v(oi)", name="model_noise", osdi=OSDI):
    """The model's output noise density at output (V^2/Hz) and the same referred to the envelope's I part, at each frequency.

    .noise runs with the default sparse solver, because KLU refuses it.
    """
    osdi = Path(osdi)
    if not osdi.is_file():
        raise spice.SpiceError(f"{osdi} is missing: make model compiles it")
    folder = Path(folder)
    lines = [f"* koumix model, {name}", ".control", f"pre_osdi {osdi}", ".endc", OPTIONS, model_line(parameters),
             "vi ei 0 dc 0 ac 1", "vq eq 0 dc 0", "nrx ei eq oi oq kmx", ".control"]
    files = []
    for index, frequency in enumerate(frequencies, 1):
        files.append(folder / f"{name}_{index}.raw")
        files[-1].unlink(missing_ok=True)
        # a one-point run makes its spectrum plot only, so the runs leave noise1, noise2 and so on
        lines += [f"noise {output} vi lin 1 {frequency:.9e} {frequency:.9e}", f"setplot noise{index}",
                  f"write {files[-1].name} all"]
    lines += [".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    spice.run(path, folder)
    found = {}
    for path, frequency in zip(files, frequencies):
        plot = raw.last(path, "noise spectral")
        at = float(np.real(plot["frequency"][0]))
        if plot["frequency"].size != 1 or not math.isclose(at, frequency, rel_tol=1e-9):
            raise measure.MeasureError(f"{path.name} is not one point at {frequency:g} Hz")
        found[frequency] = (float(abs(plot["onoise_spectrum"][0])) ** 2, float(abs(plot["inoise_spectrum"][0])) ** 2)
    return found


def noise_figure_db(folder, parameters, frequency, kelvin, source_ohm=iip2.SOURCE_OHM, osdi=OSDI):
    """The model's DSB noise figure at frequency from its own .noise run: both sidebands bring the source's noise."""
    ((_, referred),) = noise(folder, parameters, [frequency], name="model_nf", osdi=osdi).values()
    return 10 * math.log10(1 + referred / (2 * 4 * measure.BOLTZMANN * kelvin * source_ohm))
