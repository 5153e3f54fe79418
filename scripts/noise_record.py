"""Noise current and expected frame noise for the noise record on the channel model.

The noise run's input-referred current density, with the chopped devices' flicker held as the frame
estimate holds it, is written as a table from 0.1 Hz to the chopper clock. The script integrates
it through the weight that the channel model's frame applies to the input current, fits a white
level and a few first-order sources to it, draws seeded samples from that generator for the bench
to play into photocurrent, and checks the samples against the table.

The model's frame weight: the integrator runs from the rising edge that ends the reset period, the
low-pass takes it at the 32 falling edges (k - 1/2) periods in, with weight f (1 - f)^(32 - k) in the
result that the CDS holds, and the CDS subtracts a fixed level. Current between samples j - 1 and j
therefore counts with 1 - (1 - f)^(33 - j), and current in the last half period and in the reset
period not at all. Divided by its area, the weight turns the frame's out into an average current.

The table stops at the chopper clock. Above it the run's density rises towards 3 pA/rtHz at 1 MHz,
which steps of 1.25 us cannot carry and which adds under 1 % to the frame figure at typical.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from scripts import noise_figure, plot_noise

# Play the noise in steps of a tenth of a clk half-period, so that every clk edge falls on a step edge.
STEP_S = 1.25e-6
# Take the channel model's frame: 40 kHz clk, 33 periods, 32 low-pass samples and LpfFraction
PERIOD_S = 25e-6
FRAME_PERIODS = 33
LPF_SAMPLES = 32
LPF_FRACTION = 0.756
BAND_LOW_HZ = 0.1
BAND_HIGH_HZ = noise_figure.CHOP_HZ
SEED = 20251
# Fit the 1/f part with first-order sources at half-decade corners
CORNERS_HZ = 10.0 ** np.arange(-2.0, 4.01, 0.5)
# The density above 10 kHz rises towards the chopper clock, which a sum of low-pass sources cannot follow.
FIT_LIMIT = 0.05
# Check the samples' spectrum in decades, each with enough bins
SPECTRUM_BANDS_HZ = [(10.0, 100.0), (100.0, 1e3), (1e3, 1e4), (1e4, BAND_HIGH_HZ)]
SEGMENT_MAX = 2 ** 17
BAND_MIN_BINS = 4
# Allow five standard errors on each statistical check
STANDARD_ERRORS = 5.0
# Keep the recursion's running sum within six decades of its terms
BLOCK_RANGE = 1e6
# Play two frames more than the record takes
SPARE_FRAMES = 2
DENSITY_FILE = "noise_density.txt"
SAMPLES_FILE = "noise_current.txt"
EXPECTATION_FILE = "noise_expected.txt"


class NoiseRecordError(Exception):
    pass


def frame_samples(step_s=STEP_S):
    """Steps in one frame; a clk half-period must hold a whole number of steps."""
    per_half = PERIOD_S / 2 / step_s
    if abs(per_half - round(per_half)) > 1e-9 or round(per_half) < 1:
        raise NoiseRecordError(f"a step of {step_s * 1e6:g} us does not divide the clk half-period")
    return FRAME_PERIODS * 2 * round(per_half)


def weight_steps(fraction=LPF_FRACTION, samples=LPF_SAMPLES, period_s=PERIOD_S):
    """Edges from the reset's release, in s, and the levels of the model frame's weight between them."""
    edges = np.concatenate([[0.0], (np.arange(1, samples + 1) - 0.5) * period_s])
    levels = 1.0 - (1.0 - fraction) ** (samples + 1 - np.arange(1, samples + 1))
    return edges, levels


def weight_area(fraction=LPF_FRACTION):
    """Integral of the frame weight in s: out's gain on a constant current is this times CdsGain / Cint."""
    edges, levels = weight_steps(fraction)
    return float(np.sum(levels * np.diff(edges)))


def model_weight(frequency, fraction=LPF_FRACTION):
    """|W(f)|^2 of the model frame's weight divided by its area, 1 at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    edges, levels = weight_steps(fraction)
    widths = np.diff(edges)
    middles = (edges[1:] + edges[:-1]) / 2
    # Sum each step's transform, a sinc about its middle
    pieces = (levels * widths) * np.sinc(frequency[:, None] * widths) \
        * np.exp(-2j * np.pi * frequency[:, None] * middles)
    return np.abs(pieces.sum(axis=1) / weight_area(fraction)) ** 2


def sinc_weight(frequency):
    """The noise estimate's frame weight, sinc^2(pi f T) with T = 800 us."""
    return noise_figure.frame_weight(np.asarray(frequency, dtype=float))


def frame_step_weights(fraction=LPF_FRACTION, step_s=STEP_S):
    """Weight of each step of one frame, from the reset period's start, summing to 1."""
    count = frame_samples(step_s)
    reset = round(PERIOD_S / step_s)
    edges, levels = weight_steps(fraction)
    weights = np.zeros(count)
    starts = np.round(edges / step_s).astype(int) + reset
    for level, start, end in zip(levels, starts[:-1], starts[1:]):
        weights[start:end] = level
    return weights / weights.sum()


def expected_rms(frequency, density, weight=model_weight):
    """rms current over one frame of a density table, in A: sqrt of the integral of density^2 times weight."""
    frequency = np.asarray(frequency, dtype=float)
    return noise_figure.weighted_rms(frequency, np.asarray(density, dtype=float) ** 2, weight)


def run_density(folder):
    """Input-referred current density of a noise run, as the frame estimate computes it.

    Returns the frequency, the density in A/rtHz and the estimate's circuit figure in A.
    """
    folder = Path(folder)
    contributions_path = folder / "channel_contributions.txt"
    frequency, columns = noise_figure.read_contributions(contributions_path)
    _, devices = noise_figure.group_devices(columns, contributions_path.name)
    chopped = noise_figure.read_chopped(folder / "chopped_devices.txt")
    terminals = noise_figure.read_terminals(folder / "expanded_deck.txt")
    matches = noise_figure.match_selection(noise_figure.select_chopped(chopped, terminals), devices)
    chopped_paths = {path for paths in matches.values() for path in paths}
    transfer_frequency, (transfer,) = noise_figure.read_columns(folder / "channel_transfer.txt", 1)
    if len(transfer_frequency) != len(frequency) or np.any(np.abs(transfer_frequency / frequency - 1) > 1e-6):
        raise NoiseRecordError("noise and transfer frequencies differ")
    if np.any(transfer <= 0):
        raise NoiseRecordError("transfer must be positive at every frequency")
    power = sum(noise_figure.device_power(frequency, sources, path in chopped_paths)
                for path, sources in devices.items())
    # Check the density against the figure that the estimate printed
    estimate = plot_noise.read_estimate(folder / "post.log")["circuit_pa"]
    circuit = noise_figure.frame_current_noise(frequency, np.sqrt(power), transfer)
    if abs(circuit / estimate - 1) > plot_noise.AGREEMENT:
        raise NoiseRecordError(f"the density integrates to {circuit * 1e12:.4g} pA over a frame, "
                               f"the estimate printed {estimate * 1e12:.4g} pA")
    return frequency, np.sqrt(power) / transfer, estimate


def write_density(path, frequency, density, source):
    """Write the density from BAND_LOW_HZ to the chopper clock as a table of two columns."""
    keep = (frequency >= BAND_LOW_HZ * (1 - 1e-9)) & (frequency <= BAND_HIGH_HZ * (1 + 1e-9))
    header = (f"Input-referred noise current density of {source}\n"
              "frequency (Hz)  density (A/rtHz)")
    np.savetxt(path, np.column_stack([frequency[keep], density[keep]]), fmt="%.10e", header=header)
    return int(keep.sum())


def read_density(path):
    """Read a density table: rising positive frequencies in Hz and positive densities in A/rtHz."""
    path = Path(path)
    if not path.exists():
        raise NoiseRecordError(f"missing density table {path}")
    if not path.read_text().strip():
        raise NoiseRecordError(f"{path} holds no table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseRecordError(f"unreadable density table {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseRecordError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                               "expected 2 columns")
    if not np.all(np.isfinite(data)):
        raise NoiseRecordError(f"{path} holds values that are not finite")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseRecordError(f"{path}: frequencies must rise and be positive")
    if np.any(density <= 0):
        raise NoiseRecordError(f"{path} holds a density that is not positive")
    return frequency, density


def lorentzian(frequency, corner_hz):
    return 1.0 / (1.0 + (np.asarray(frequency, dtype=float) / corner_hz) ** 2)


def generator_density(frequency, white, corners, heights):
    """Density in A/rtHz of a white level and first-order sources, each given in A^2/Hz."""
    power = white + sum(height * lorentzian(frequency, corner) for corner, height in zip(corners, heights))
    return np.sqrt(power)


def fit_generator(frequency, density, corners=CORNERS_HZ):
    """Fit a white level and first-order sources, none negative, to a density in relative terms.

    Returns the white level, the heights of the sources at the corners in A^2/Hz and the largest
    relative error of the fitted density.
    """
    target = np.asarray(density, dtype=float) ** 2
    basis = np.column_stack([np.ones_like(target)] + [lorentzian(frequency, corner) for corner in corners])
    rows = basis / target[:, None]
    active = list(range(basis.shape[1]))
    # Drop the most negative term until none is left
    while True:
        solution, *_ = np.linalg.lstsq(rows[:, active], np.ones_like(target), rcond=None)
        if np.all(solution >= 0) or len(active) == 1:
            break
        del active[int(np.argmin(solution))]
    terms = np.zeros(basis.shape[1])
    terms[active] = np.maximum(solution, 0.0)
    if terms[0] <= 0:
        raise NoiseRecordError("the fit leaves no white level")
    fitted = generator_density(frequency, terms[0], corners, terms[1:])
    error = float(np.max(np.abs(fitted / density - 1)))
    return terms[0], terms[1:], error


def first_order(count, corner_hz, height, rng, step_s=STEP_S):
    """Samples of a first-order source of density height / (1 + (f / corner)^2), stationary from the first."""
    variance = height * math.pi * corner_hz / 2
    decay = math.exp(-2 * math.pi * corner_hz * step_s)
    drive = rng.normal(0.0, math.sqrt(variance * -math.expm1(-4 * math.pi * corner_hz * step_s)), count)
    drive[0] = rng.normal(0.0, math.sqrt(variance))
    # Run x[n] = decay x[n - 1] + drive[n] in blocks
    # Within a block the recursion is a running sum scaled by decay^-n, so the block stays short
    # enough that the scale keeps its precision.
    length = int(max(1, min(count, math.log(BLOCK_RANGE) / max(-math.log(decay), 1e-300))))
    blocks = -(-count // length)
    padded = np.zeros(blocks * length)
    padded[:count] = drive
    padded = padded.reshape(blocks, length)
    powers = decay ** np.arange(length)
    local = np.cumsum(padded / powers, axis=1) * powers
    # Carry each block's end into the next
    # The carry follows c[b] = end[b - 1] + decay^length c[b - 1], and decay^length is at most
    # 1e-3, so its series stops once a term falls below 1e-18.
    ends = local[:, -1]
    step = decay ** length
    carry = np.zeros(blocks)
    factor = 1.0
    for shift in range(1, blocks):
        if factor < 1e-18:
            break
        carry[shift:] += factor * ends[:-shift]
        factor *= step
    samples = local + carry[:, None] * (decay * powers)
    return samples.ravel()[:count]


def generate(count, white, corners, heights, seed=SEED, step_s=STEP_S):
    """Seeded noise samples in A, one per step: the white part, then each first-order source."""
    rng = np.random.default_rng(seed)
    # Draw the white part from independent samples
    # A sample held for one step carries the one-sided density 2 var step below 1/step,
    # so the variance is the white level over twice the step.
    samples = rng.normal(0.0, math.sqrt(white / (2 * step_s)), count)
    for corner, height in zip(corners, heights):
        if height > 0:
            samples += first_order(count, corner, height, rng, step_s)
    return samples


def generator_variance(white, corners, heights, step_s=STEP_S):
    return white / (2 * step_s) + sum(height * math.pi * corner / 2 for corner, height in zip(corners, heights))


def band_densities(samples, step_s, bands, segment):
    """Welch density of the samples, Hann window and half overlap, as the rms over each band's bins.

    Returns, for each band that holds enough bins, (low, high, density, bins, segments).
    """
    window = np.hanning(segment)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 * step_s / np.sum(window ** 2) / len(starts)
    frequency = np.fft.rfftfreq(segment, step_s)
    found = []
    for low, high in bands:
        inside = (frequency >= low) & (frequency < high)
        if inside.sum() >= BAND_MIN_BINS:
            found.append((low, high, math.sqrt(power[inside].mean()), int(inside.sum()), len(starts),
                          frequency[inside]))
    return found


def check_samples(samples, white, corners, heights, step_s=STEP_S, report=print):
    """Check the samples' variance and band densities against the generator; returns the failures."""
    failures = []
    # Check the variance
    # The white part's share of the variance has count independent draws; the slow sources
    # wander within the record, and their whole share is allowed on top.
    variance = generator_variance(white, corners, heights, step_s)
    slow = variance - white / (2 * step_s)
    found = float(np.var(samples))
    limit = STANDARD_ERRORS * math.sqrt(2 / len(samples)) + slow / variance
    report(f"noise record: sample rms {math.sqrt(found) * 1e9:.4f} nA, generator {math.sqrt(variance) * 1e9:.4f} nA, "
           f"variance off by {found / variance - 1:+.2%} of {limit:.2%} allowed")
    if abs(found / variance - 1) > limit:
        failures.append("sample variance")
    # Check the spectrum in bands
    segment = SEGMENT_MAX
    while segment > 16 and segment * 8 > len(samples):
        segment //= 2
    for low, high, density, bins, segments, frequency in band_densities(samples, step_s, SPECTRUM_BANDS_HZ, segment):
        target = math.sqrt(np.mean(generator_density(frequency, white, corners, heights) ** 2))
        # Half-overlapped Hann segments and neighbouring bins share about half their information,
        # and a density's relative error is half its power's.
        limit = STANDARD_ERRORS / 2 / math.sqrt(bins * segments / 2)
        report(f"noise record: {low:g} to {high:g} Hz: {density * 1e12:.4f} pA/rtHz, generator "
               f"{target * 1e12:.4f}, off by {density / target - 1:+.2%} of {limit:.2%} allowed")
        if abs(density / target - 1) > limit:
            failures.append(f"density from {low:g} to {high:g} Hz")
    return failures


def replay_frames(samples, frames, fraction=LPF_FRACTION, step_s=STEP_S):
    """Average current of each frame through the model's weight, the first frame from the first step."""
    weights = frame_step_weights(fraction, step_s)
    if len(samples) < frames * weights.size:
        raise NoiseRecordError(f"{len(samples)} samples hold fewer than {frames} frames")
    return samples[:frames * weights.size].reshape(frames, weights.size) @ weights


def write_expectation(path, figures):
    with open(path, "w") as file:
        for name, value in figures.items():
            file.write(f"{name} = {value:.10g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("run_folder", nargs="?", help="a noise run folder, as the noise bench and its estimate left it")
    source.add_argument("--table", help="a density table to use in place of a noise run")
    parser.add_argument("--frames", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default="build/model")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        if arguments.frames < 2:
            raise NoiseRecordError("the record needs two frames or more")
        # Write the density table from the noise run
        if arguments.run_folder:
            print(f"noise record: reading the noise run {arguments.run_folder}", flush=True)
            frequency, density, estimate = run_density(arguments.run_folder)
            print(f"noise record: the noise estimate printed {estimate * 1e12:.4g} pA over a frame, "
                  f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz", flush=True)
            table = out / DENSITY_FILE
            points = write_density(table, frequency, density, arguments.run_folder)
            print(f"noise record: wrote {table}, {points} points up to the chopper clock", flush=True)
            figures["estimate_rms_a"] = estimate
        else:
            table = Path(arguments.table)
        frequency, density = read_density(table)
        for at in (0.1, 1.0, 10.0, 1e3, 1e4, BAND_HIGH_HZ):
            if frequency[0] <= at <= frequency[-1]:
                value = math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))
                print(f"noise record: density at {at:g} Hz: {value * 1e12:.3f} pA/rtHz", flush=True)

        # Integrate the table through the frame weights
        expected = expected_rms(frequency, density)
        sinc = expected_rms(frequency, density, sinc_weight)
        print(f"noise record: expected {expected * 1e12:.4g} pA rms through the model's frame weight, "
              f"{sinc * 1e12:.4g} pA through sinc^2 with T = {noise_figure.FRAME_S * 1e6:g} us, "
              f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz", flush=True)

        # Fit the generator
        white, heights, error = fit_generator(frequency, density)
        used = [(corner, height) for corner, height in zip(CORNERS_HZ, heights) if height > 0]
        print(f"noise record: generator white {math.sqrt(white) * 1e12:.4f} pA/rtHz and first-order sources "
              f"at {', '.join(f'{corner:g}' for corner, _ in used)} Hz, density within {error:.2%} of the table",
              flush=True)
        if error > FIT_LIMIT:
            raise NoiseRecordError(f"the generator departs from the table by {error:.2%}, "
                                   f"more than {FIT_LIMIT:.0%}")
        generator = expected_rms(frequency, generator_density(frequency, white, CORNERS_HZ, heights))

        # Draw and write the samples
        count = (arguments.frames + SPARE_FRAMES) * frame_samples()
        print(f"noise record: drawing {count} samples of {STEP_S * 1e6:g} us with seed {arguments.seed}", flush=True)
        samples = generate(count, white, CORNERS_HZ, heights, arguments.seed)
        samples_path = out / SAMPLES_FILE
        np.savetxt(samples_path, samples, fmt="%.10e")
        print(f"noise record: wrote {samples_path}", flush=True)
        failures = check_samples(samples, white, CORNERS_HZ, heights)
        if failures:
            raise NoiseRecordError(f"the samples miss the generator in {', '.join(failures)}")

        # Replay the samples through the frame weight
        replay = float(np.std(replay_frames(samples, arguments.frames), ddof=1))
        print(f"noise record: the samples through the model's frame weight give {replay * 1e12:.4g} pA rms "
              f"over {arguments.frames} frames", flush=True)
    except (NoiseRecordError, noise_figure.NoiseInputError, plot_noise.PlotError) as error:
        print(f"noise record: {error}", file=sys.stderr)
        return 1

    figures.update({
        "frames": arguments.frames,
        "samples": count,
        "step_ns": STEP_S * 1e9,
        "frame_samples": frame_samples(),
        "seed": arguments.seed,
        "lpf_fraction": LPF_FRACTION,
        "band_low_hz": frequency[0],
        "band_high_hz": frequency[-1],
        "white_a": math.sqrt(white),
        "expected_rms_a": expected,
        "sinc_rms_a": sinc,
        "generator_rms_a": generator,
        "replay_rms_a": replay,
    })
    expectation = out / EXPECTATION_FILE
    write_expectation(expectation, figures)
    print(f"noise record: wrote {expectation}", flush=True)
    print(f"expected_pa = {expected * 1e12:.4g}")
    print(f"replay_pa = {replay * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
