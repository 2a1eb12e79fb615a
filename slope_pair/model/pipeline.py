"""case -> extrema sampler -> SAR -> TDC -> buffer -> reconstruction: the job of `python -m slope_pair model CASE`.

One run converts a case as the chip would: the sampler turns the input into events (time, held voltage, max/min); the
SAR converts each held voltage with the previous extremum's code and kind (the extrema-enhanced skip); the TDC counts
the time since the previous event; the buffer stores the 18-bit pairs until the radio wakes and reads them out. The
receiver's view (codes and counts of the read-out words) is decoded back to volts and seconds, and every
reconstruction (zero-order hold, linear, Bezier) is judged against the input by SER (eq. 4.3) twice: from the ideal
events (the sampler's own times and held voltages: the sampling method alone) and from the received codes at the
events' true times (adding the SAR's quantisation). The TDC's time quantisation is reported on its own, as the error
of the decoded times within each unbroken stretch of the time chain (an overflow or a dropped pair breaks it).

Corners: a case is written for the nominal 1.8 V supply; at a corner with another VDD its voltages are scaled by
VDD / 1.8 (the front end's output is referred to the supply, so the case keeps its place in the range).
The SAR is today's design at that corner (comparator windows measured, the binary DAC and hold arrays of issue 8 with
the measured top-plate division g) with nominal devices, unless a Monte Carlo chip is asked for (`chip_seed`), which
draws both comparator offsets and every capacitor of both arrays.
"""
import dataclasses
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD
from ..errors import SlopePairError
from . import buffer as buf
from . import reconstruct, sampler, sar, tdc
from .waveform import VDD as VDD_NOMINAL
from .waveform import Waveform, read_case

SAMPLERS = ("ideal", "front_end")
# Inputs longer than this print a progress line a stage (the whole job runs about 1.8e5 samples a second).
PROGRESS_SAMPLES = 200_000
OUT_ROOT = BUILD / "model"


@dataclass(frozen=True)
class ModelConfig:
    """What one run models. Defaults: the ideal sampler, today's SAR at tt with nominal devices, the skip on, the
    TDC at the corner's ring rate, the buffer's default policy (drop the newest pair when full, wake at full after
    the radio's latency, refresh at half the binding retention)."""
    sampler: str = "ideal"
    corner: str = "tt"
    skip: bool = True
    chip_seed: int = None  # None: nominal devices; else a Monte Carlo chip drawn from this seed
    buffer_policy: buf.BufferPolicy = field(default_factory=buf.BufferPolicy)

    def __post_init__(self):
        if self.sampler not in SAMPLERS:
            raise SlopePairError(f"unknown sampler `{self.sampler}`: expected one of {', '.join(SAMPLERS)}")
        if self.corner not in sar.TODAY_WINDOWS:
            raise SlopePairError(f"unknown corner `{self.corner}`: expected one of {', '.join(sar.TODAY_WINDOWS)}")


def sar_chip(config: ModelConfig) -> sar.Chip:
    """Today's SAR at the config's corner: nominal devices, or the Monte Carlo chip of `chip_seed`."""
    params = sar.today(config.corner)
    if config.chip_seed is None:
        return sar.draw_chip(params.with_(vos_sigma_n=0.0, vos_sigma_p=0.0, unit_sigma=0.0))
    return sar.draw_chip(params, np.random.default_rng(config.chip_seed))


@dataclass(frozen=True, eq=False)
class CaseRun:
    """Everything one run found; `figures` holds the printed numbers."""
    config: ModelConfig
    wave: Waveform  # at the corner's supply
    vdd: float
    lsb: float
    events: sampler.Events
    codes: np.ndarray
    steps: np.ndarray  # comparator decisions clocked a conversion (skip on)
    cap_units: np.ndarray  # DAC capacitance switched a conversion, unit capacitors (skip on)
    full_cap_units: np.ndarray  # the same conversions without the skip
    counter: np.ndarray  # the count the TDC read at each event (-1: not read, an event dropped under keep_time)
    buffer_run: buf.BufferRun
    received: buf.Received
    decoded: tdc.DecodedTimes  # the received words' times
    stored_index: np.ndarray  # the event each received word came from
    ser_events: dict  # method -> SerResult, reconstruction from the ideal events
    ser_codes: dict  # method -> SerResult, reconstruction from the received codes at the events' true times
    figures: dict


def _progress(wave: Waveform, stage: str) -> None:
    if len(wave.t) > PROGRESS_SAMPLES:
        print(f"model: {wave.name}: {stage}", file=sys.stderr, flush=True)


def scale_to_corner(wave: Waveform, vdd: float) -> Waveform:
    """The case at a corner's supply: voltages scaled by vdd / 1.8 (see the module docstring)."""
    if vdd == VDD_NOMINAL:
        return wave
    return Waveform(wave.name, wave.t, wave.v * (vdd / VDD_NOMINAL))


def sample(wave: Waveform, kind: str) -> sampler.Events:
    events = sampler.ideal_extrema(wave) if kind == "ideal" else sampler.front_end_extrema(wave)
    if len(events) < 4:
        raise SlopePairError(f"{wave.name}: the {kind} sampler found {len(events)} extrema; "
                             f"a reconstruction needs at least 4")
    return events


def run_case(wave: Waveform, config: ModelConfig = ModelConfig()) -> CaseRun:
    """Model one case end to end (see the module docstring)."""
    chip = sar_chip(config)
    wave = scale_to_corner(wave, chip.params.vdd)
    _progress(wave, f"{len(wave.t)} samples, {config.sampler} sampler")
    events = sample(wave, config.sampler)

    _progress(wave, f"{len(events)} events: SAR, TDC, buffer")
    conv = sar.convert_sequence(chip, events.v, events.kind, skip=config.skip)
    full = sar.convert_sequence(chip, events.v, events.kind, skip=False)
    f_ring = tdc.corner_frequency(config.corner)
    t0, t_end = float(wave.t[0]), float(wave.t[-1])
    policy = dataclasses.replace(config.buffer_policy, t0=t0)
    # The buffer runs the TDC at the ring's rate: under either full policy it knows which events clear the counter.
    run = buf.run_buffer(events.t, conv.codes, policy=policy, f=f_ring, t_end=t_end)
    got = buf.received(run.readouts, policy)
    decoded = tdc.decode_times(got.counts, f_ring, t0, breaks=got.breaks)
    stored_index = np.flatnonzero(run.stored_mask)
    if len(stored_index) != len(got.codes):  # every stored word is read: the run ends with a flush
        raise AssertionError(f"{len(stored_index)} words stored but {len(got.codes)} read")

    _progress(wave, "reconstruction and SER")
    ser_events, ser_codes = {}, {}
    usable = ~got.lost
    t_true = events.t[stored_index][usable]
    v_codes = code_volts(got.codes[usable], chip.lsb)
    for method in reconstruct.METHODS:
        ser_events[method] = reconstruct.ser(wave.t, wave.v, events.t, events.v, method)
        if len(t_true) == len(events):
            # The codes sit at the same event times, so the events' delay is theirs (only gain and offset refit).
            ser_codes[method] = reconstruct.ser(wave.t, wave.v, t_true, v_codes, method, ser_events[method].delay)
        elif len(t_true) >= 4:
            ser_codes[method] = reconstruct.ser(wave.t, wave.v, t_true, v_codes, method)

    figures = _figures(wave, events, conv, full, chip.params.bits, run, decoded, stored_index, f_ring)
    return CaseRun(config, wave, chip.params.vdd, chip.lsb, events, conv.codes, conv.steps, conv.cap_units, full.cap_units,
                   run.counts, run, got, decoded, stored_index, ser_events, ser_codes, figures)


def code_volts(codes, lsb: float) -> np.ndarray:
    """The receiver's voltage of a code: the centre of its bin (the ideal SAR is a floor quantiser)."""
    return (np.asarray(codes) + 0.5) * lsb


def _figures(wave, events, conv, full, bits, run, decoded, stored_index, f_ring) -> dict:
    n = len(events)
    time_error = decoded.t - events.t[stored_index]
    # Within each unbroken stretch of the time chain the error is the decoder's own; a break (overflow, dropped
    # pair) shifts everything after it by an unknown amount, so each stretch is judged from its own first word.
    within = np.concatenate([time_error[decoded.segment == s] - time_error[decoded.segment == s][0]
                             for s in np.unique(decoded.segment)]) if len(time_error) else np.zeros(0)
    return {
        "samples": len(wave.t),
        "duration_s": wave.duration,
        "events": n,
        "maxima": int(np.count_nonzero(events.kind == sampler.MAX)),
        "minima": int(np.count_nonzero(events.kind == sampler.MIN)),
        "events_per_s": n / wave.duration,
        "steps_mean": float(conv.steps.mean()),
        "steps_skipped_mean": float(bits - conv.steps.mean()),
        "cap_units_mean": float(conv.cap_units.mean()),
        "full_cap_units_mean": float(full.cap_units.mean()),
        "dac_energy_saved": float(1.0 - conv.cap_units.sum() / full.cap_units.sum()),
        "codes_changed_by_skip": int(np.count_nonzero(conv.codes != full.codes)),
        "tdc_rate_hz": f_ring,
        "tdc_overflows": int(np.count_nonzero(run.counts == tdc.COUNT_FULL)),
        "stored": run.stored,
        "dropped": run.dropped,
        "lost": run.lost,
        "wakes": run.wakes,
        "refresh_cycles": run.refresh_cycles,
        "time_chain_breaks": int(decoded.segment[-1]) if len(decoded.segment) else 0,
        "time_error_within_stretch_max_s": float(np.abs(within).max()) if len(within) else 0.0,
    }


# ---------------------------------------------------------------- outputs
CSV_COLUMNS = ("event", "t_s", "v_held_V", "type", "code", "counter", "overflow", "steps", "dac_cap_units", "stored",
               "lost")


def events_csv(run: CaseRun) -> str:
    """One row an event: time, held voltage, type, code, the TDC counter, its overflow flag, SAR steps and DAC
    capacitance switched, and whether the buffer stored it and whether its word read back lost."""
    lost = np.zeros(len(run.events), dtype=bool)
    lost[run.stored_index] = run.received.lost
    rows = [",".join(CSV_COLUMNS)]
    for i in range(len(run.events)):
        # Times to 1 ns, so the counter can be rebuilt from the file itself (1 kHz ring: 1 ms a count).
        rows.append(f"{i},{run.events.t[i]:.9f},{run.events.v[i]:.6f},{sampler.KIND_NAMES[int(run.events.kind[i])]},"
                    f"{int(run.codes[i])},{int(run.counter[i])},{int(run.counter[i] == tdc.COUNT_FULL)},"
                    f"{int(run.steps[i])},{int(run.cap_units[i])},{int(run.buffer_run.stored_mask[i])},{int(lost[i])}")
    return "\n".join(rows) + "\n"


def summary(run: CaseRun) -> str:
    """The printed report of a run."""
    f, c = run.figures, run.config
    lines = [
        f"case {run.wave.name}: {f['samples']} samples, {f['duration_s']:.3f} s; corner {c.corner} "
        f"(VDD {run.vdd:.2f} V), {c.sampler} sampler, skip {'on' if c.skip else 'off'}"
        + (f", Monte Carlo chip {c.chip_seed}" if c.chip_seed is not None else ", nominal devices"),
        f"events: {f['events']} ({f['maxima']} max, {f['minima']} min), {f['events_per_s']:.2f} per second",
        f"SAR: {f['steps_mean']:.3f} steps a conversion of 8 ({f['steps_skipped_mean']:.3f} skipped); DAC "
        f"capacitance switched {f['cap_units_mean']:.1f} of {f['full_cap_units_mean']:.1f} units a conversion: "
        f"{100 * f['dac_energy_saved']:.1f} % of the DAC's switching energy saved by the skip; "
        f"{f['codes_changed_by_skip']} codes differ from the full search",
        f"TDC: {f['tdc_rate_hz']:.1f} Hz, {f['tdc_overflows']} overflows; time chain broken {f['time_chain_breaks']} "
        f"times; decoded times within {1e3 * f['time_error_within_stretch_max_s']:.3f} ms of the events "
        f"inside each unbroken stretch",
        f"buffer: {f['stored']} stored, {f['dropped']} dropped, {f['lost']} lost, {f['wakes']} wakes, "
        f"{f['refresh_cycles']} refresh cycles",
        "SER (dB)     events  codes",
    ]
    for method in reconstruct.METHODS:
        codes = run.ser_codes.get(method)
        lines.append(f"  {method:<9} {run.ser_events[method].ser_db:7.2f} "
                     f"{codes.ser_db if codes else float('nan'):7.2f}")
    return "\n".join(lines)


def plot_png(run: CaseRun, path: Path) -> None:
    """Input, extrema, Bezier reconstruction from the received codes, and the codes, drawn into `path`."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(12, 6.5), sharex=True, height_ratios=(3, 1.4))
    try:
        top.plot(run.wave.t, run.wave.v, color="0.6", lw=0.8, label="input")
        usable = ~run.received.lost
        t_true = run.events.t[run.stored_index][usable]
        v_codes = code_volts(run.received.codes[usable], run.lsb)
        if len(t_true) >= 2:
            t_rec, v_rec = reconstruct.bezier_curve(t_true, v_codes)
            top.plot(t_rec, v_rec, color="tab:blue", lw=1.0, label="Bezier from the codes")
        is_max = run.events.kind == sampler.MAX
        top.plot(run.events.t[is_max], run.events.v[is_max], "v", color="tab:red", ms=4, label="max")
        top.plot(run.events.t[~is_max], run.events.v[~is_max], "^", color="tab:green", ms=4, label="min")
        top.set_ylabel("V")
        top.set_title(f"{run.wave.name}: {run.config.sampler} sampler, corner {run.config.corner}")
        top.legend(loc="upper right", fontsize=8, ncol=4)
        bottom.step(run.events.t, run.codes, where="post", color="tab:purple", lw=0.8)
        bottom.plot(run.events.t, run.codes, ".", color="tab:purple", ms=3)
        bottom.set_ylabel("code")
        bottom.set_xlabel("time (s)")
        bottom.set_ylim(-5, 260)
        fig.tight_layout()
        fig.savefig(path, dpi=110, format="png")
    finally:
        plt.close(fig)


def write_outputs(run: CaseRun, out_dir: Path) -> list:
    """events.csv, summary.txt and plot.png in out_dir. All three are made in temporary files first and renamed
    only when every one is complete, so a failure leaves the earlier outputs as they were and nothing half-written."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    texts = {"events.csv": events_csv(run), "summary.txt": summary(run) + "\n"}
    temps = {}
    try:
        for name in ("plot.png", *texts):
            fd, temps[name] = tempfile.mkstemp(dir=out_dir, prefix=f".{name}.")
            os.close(fd)
        plot_png(run, temps["plot.png"])
        for name, text in texts.items():
            Path(temps[name]).write_text(text)
        for name, tmp in temps.items():
            os.replace(tmp, out_dir / name)
    finally:
        for tmp in temps.values():
            if os.path.exists(tmp):
                os.unlink(tmp)
    return [out_dir / name for name in ("events.csv", "summary.txt", "plot.png")]


def resolve_case(case: str) -> Path:
    """A case path, or the name of a committed case in tests/cases/model/."""
    from .ecg import CASES_DIR

    path = Path(case)
    if path.exists() or path.suffix:
        return path
    named = CASES_DIR / f"{case}.csv"
    if named.exists():
        return named
    return path


def model_command(case: str, config: ModelConfig, out_dir: Path = None) -> int:
    """The `model` command: read the case (every bad input a one-line error before anything is written), run it,
    write the outputs, print the summary."""
    path = resolve_case(case)
    wave = read_case(path)
    run = run_case(wave, config)
    out_dir = Path(out_dir) if out_dir else OUT_ROOT / wave.name
    files = write_outputs(run, out_dir)
    print(summary(run))
    print("wrote " + ", ".join(str(p) for p in files))
    return 0
