"""Synthetic modulator and supply records written as ngspice raw files."""

import numpy as np


def write_raw(path, vectors, binary=True, plotname="Transient Analysis", flags="real", append=False):
    """Write {name: column} as one ngspice plot; the first vector is the scale."""
    names = list(vectors)
    columns = np.array([np.asarray(vectors[name], dtype=float) for name in names])
    points = columns.shape[1]
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]

    lines = [
        "Title: synthetic record",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("latin-1")

    if binary:
        data = columns.T.astype("<f8").tobytes()
    else:
        rows = []
        for point in range(points):
            rows.append(f" {point}\t{columns[0, point]:.15e}")
            rows += [f"\t{value:.15e}" for value in columns[1:, point]]
            rows.append("")
        data = ("\n".join(rows) + "\n").encode("latin-1")

    with open(path, "ab" if append else "wb") as handle:
        handle.write(header + data)
    return path


def simulator_time(stop, step, seed=1):
    """Time points with uneven steps between half and one and a half of step, ending at stop."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - step / 4]
    return np.append(time, stop)


def ssb_record(
    flo,
    fbb,
    periods=3,
    input_amplitude=0.2,
    lower_amplitude=0.1,
    upper_db=30.0,
    carrier_db=35.0,
    cim3_db=60.0,
    swapped=False,
    input_cm=0.9,
    output_cm=1.1,
    step=1e-12,
    seed=1,
):
    """Modulator record: lower sideband at lower_amplitude, upper, carrier and counter-intermodulation that many dB below it."""
    time = simulator_time(periods / fbb, step, seed)
    wb, wlo = 2 * np.pi * fbb, 2 * np.pi * flo
    i_norm, q_norm = np.cos(wb * time), np.sin(wb * time)
    loi, loq = np.cos(wlo * time), np.sin(wlo * time)

    # pins of a modulator wired with I and Q exchanged
    pin_i, pin_q = (q_norm, i_norm) if swapped else (i_norm, q_norm)

    upper_amplitude = lower_amplitude * 10 ** (-upper_db / 20)
    carrier_amplitude = lower_amplitude * 10 ** (-carrier_db / 20)
    cim3_amplitude = lower_amplitude * 10 ** (-cim3_db / 20)
    out_diff = (
        lower_amplitude * (pin_i * loi + pin_q * loq)
        + upper_amplitude * (pin_i * loi - pin_q * loq)
        + carrier_amplitude * np.cos(wlo * time + 0.7)
        + cim3_amplitude * np.cos((wlo + 3 * wb) * time + 1.1)
    )

    bbi_diff = input_amplitude * (q_norm if swapped else i_norm)
    bbq_diff = input_amplitude * (i_norm if swapped else q_norm)
    return {
        "time": time,
        "v(out_p)": output_cm + out_diff / 2,
        "v(out_n)": output_cm - out_diff / 2,
        "v(bbi_p)": input_cm + bbi_diff / 2,
        "v(bbi_n)": input_cm - bbi_diff / 2,
        "v(bbq_p)": input_cm + bbq_diff / 2,
        "v(bbq_n)": input_cm - bbq_diff / 2,
    }


def settling(time, edge, start, final, tau):
    """Exponential move from start to final beginning at edge."""
    elapsed = np.clip(time - edge, 0, None)
    return np.where(time < edge, start, final + (start - final) * np.exp(-elapsed / tau))


def pwl(time, points):
    """Piecewise-linear source from (time, value) pairs."""
    knots, values = zip(*points)
    return np.interp(time, knots, values)


def power_record(
    flo,
    vdd=1.8,
    high_current=15e-3,
    low_current=7e-3,
    tau=3e-9,
    fall=75e-9,
    rise=150e-9,
    stop=225e-9,
    edge=100e-12,
    rise_first=False,
    load_dc=0.5e-6,
    step=5e-12,
    seed=2,
):
    """Range-switching bench: supply current steps with exponential settling after each range_hi edge."""
    time = simulator_time(stop, step, seed)
    wlo = 2 * np.pi * flo

    # range control and supply current
    if rise_first:
        control = pwl(time, [(0, 0), (fall - edge / 2, 0), (fall + edge / 2, vdd), (rise - edge / 2, vdd), (rise + edge / 2, 0), (stop, 0)])
        current = settling(time, fall, low_current, high_current, tau)
        current = settling(time, rise, current, low_current, tau)
    else:
        control = pwl(time, [(0, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0), (rise - edge / 2, 0), (rise + edge / 2, vdd), (stop, vdd)])
        after_fall = settling(time, fall, high_current, low_current, tau)
        current = np.where(time < rise, after_fall, settling(time, rise, after_fall[np.searchsorted(time, rise)], high_current, tau))

    # lo ripple and start-up
    ripple = 0.3 * high_current * np.sin(wlo * time) + 0.1 * high_current * np.cos(2 * wlo * time + 0.4)
    startup = 5 * high_current * np.exp(-time / 1e-9)
    load = load_dc + 200e-6 * np.sin(wlo * time) + 1e-3 * np.exp(-time / 1e-9)

    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "i(vsup)": -(current + ripple + startup),
        "v(range_hi)": control,
        "i(vload)": load,
    }


def settle_expected(start, final, tau, band=0.02):
    """Time for an exponential from start to reach and stay within band of final."""
    return tau * np.log(abs(start - final) / (band * abs(final)))
