import argparse

from isoplate.measure import MeasureError, read_table, run, run_folder

CODES = [str(code) for code in range(32)]


def least(rneg):
    """Least Rneg and its code; of equal values the lower code."""
    code = min(rneg, key=lambda key: (rneg[key], int(key)))
    return rneg[code], int(code)


def main(argv=None):
    parser = argparse.ArgumentParser(description="least negative resistance over the trim codes from the rneg bench's table")
    parser.parse_args(argv)

    path = run_folder() / "rneg.txt"
    rneg = read_table(path, "rneg_ohm", key="code")
    missing = [code for code in CODES if code not in rneg]
    extra = [code for code in rneg if code not in CODES]
    if missing or extra:
        raise MeasureError(f"table {path} holds codes {', '.join(sorted(rneg, key=int))}, not 0 to 31")

    value, code = least(rneg)
    print(f"rneg_code0_ohm = {rneg['0']:.2f}")
    print(f"rneg_code31_ohm = {rneg['31']:.2f}")
    print(f"least Rneg at code {code}")
    print(f"rneg_min_code = {code}")
    print(f"rneg_min_ohm = {value:.2f}")


if __name__ == "__main__":
    run(main)
