"""Writes the synthetic code tables of tests/cases (generated files: run this to renew them)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
CODES = range(64)


def rising(base, lsb, bow=0.0):
    # a small bow keeps the steps unequal, as a real ladder's are
    return {code: base + lsb * code + bow * (code - 32) ** 2 for code in CODES}


def write(name, table, header="code,vref_v"):
    lines = [header] + [f"{code},{value:.9f}" for code, value in sorted(table.items())]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    up = rising(1.2 - 0.0137 - 32 * 2.4e-3, 2.4e-3, bow=2e-7)
    write("table_rising.csv", up)
    write("table_falling.csv", {code: up[63 - code] for code in CODES})

    doubled = dict(up)
    crossing = next(code for code in CODES if up[code] > 1.2)
    for code in range(crossing, 64):
        doubled[code] += 2.4e-3
    write("table_doubled_step.csv", doubled)

    reversed_step = dict(up)
    reversed_step[crossing] = up[crossing - 1] - 0.3e-3
    write("table_nonmonotonic.csv", reversed_step)

    write("table_lsb_3p4.csv", rising(1.2 + 0.0302 - 32 * 3.4e-3, 3.4e-3, bow=-3e-7))
    write("table_out_of_span.csv", rising(1.2 + 0.0013, 1.1e-3))

    garbled = [f"{code},{value:.9f}" for code, value in sorted(up.items())]
    garbled[17] = "17,1.19x4"
    (HERE / "table_garbled.csv").write_text("code,vref_v\n" + "\n".join(garbled) + "\n")

    short = [f"{code},{value:.9f}" for code, value in sorted(up.items()) if code != 40]
    (HERE / "table_missing_code.csv").write_text("code,vref_v\n" + "\n".join(short) + "\n")


if __name__ == "__main__":
    main()
