import argparse

from isoplate.measure import MeasureError, run, run_folder
from isoplate.measure.duty import SETTLED, periods, read_wave, settled

STARTED = 0.9  # share of the settled amplitude that counts as started


def start_time(wave):
    """Time from the first sample to the end of the first period at STARTED of the settled amplitude, and that
    amplitude."""
    times = wave.columns["time"]
    found = periods(times, wave.columns["xi"])
    window = settled(wave, found)
    amplitude = sum(period.amplitude for period in window) / len(window)

    # The end crossing of the first period to reach 90% is taken, without interpolating inside it. The figure
    # therefore lags the true 90% point by half a period to a period and a half.
    for period in found[:-SETTLED]:
        if period.amplitude >= STARTED * amplitude:
            return period.end - times[0], amplitude
    raise MeasureError(f"{wave.where(0, found[-SETTLED].first)}: XI never started, no period before the last "
                       f"{SETTLED} reaches {STARTED * 100:g}% of the settled {amplitude:.4f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up time to 90% of the settled XI amplitude from the "
                                                 "startup bench's transient")
    parser.parse_args(argv)

    wave = read_wave(run_folder() / "startup.txt", ["time", "xi"], lambda name: True)
    time, amplitude = start_time(wave)
    print(f"xi_amplitude_v = {amplitude:.5f}")
    print(f"t_start_us = {time * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
