import argparse

from isoplate.measure import MeasureError, run, run_folder
from isoplate.measure.duty import SETTLED, duty_pct, periods, read_wave

DRIFT = 0.05  # points of duty between the last two windows of SETTLED periods


def duties(wave):
    """Duty at CLKOUT over the last SETTLED whole periods of XI and over the SETTLED before them."""
    found = periods(wave.columns["time"], wave.columns["xi"])
    if len(found) < 2 * SETTLED:
        raise MeasureError(f"{wave.where(0, -1)}: record too short, {len(found)} whole periods of XI where "
                           f"{2 * SETTLED} are needed")
    earlier = duty_pct(wave, found[-2 * SETTLED].start, found[-SETTLED - 1].end)
    later = duty_pct(wave, found[-SETTLED].start, found[-1].end)
    if abs(later - earlier) >= DRIFT:
        raise MeasureError(f"{wave.where(found[-2 * SETTLED].first, -1)}: duty unsettled, {earlier:.3f}% "
                           f"then {later:.3f}%, {DRIFT:g} points apart at most")
    return earlier, later


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle at CLKOUT from the buffer bench's transient")
    parser.parse_args(argv)

    wave = read_wave(run_folder() / "buffer.txt", ["time", "clkout", "xi"], lambda name: False)
    earlier, later = duties(wave)
    print(f"duty {earlier:.3f}% over the {SETTLED} periods before the last {SETTLED}")
    print(f"duty_pct = {later:.3f}")


if __name__ == "__main__":
    run(main)
