"""Writes the synthetic noise records of tests/cases/noise (generated files: run this to renew them)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# squared densities: 100 nV/rtHz white, and 1 uV/rtHz at 1 Hz falling as 1/f
WHITE = 1e-14
FLICKER = 1e-12


def grid(per_decade, start=0.1, stop=1e6):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def write(name, frequency, density, header=("frequency", "onoise_spectrum")):
    lines = [" ".join(f"{word:<17}" for word in header)]
    lines += [f" {point:.10e}  {value:.10e} " for point, value in zip(frequency, density)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_table(name, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for index in range(len(columns[names[0]])):
        lines.append(" ".join(f"{columns[name][index]:.10e}" for name in names))
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    fine = grid(20)
    write("white.txt", fine, np.full(fine.size, WHITE))
    write("white_doubled.txt", fine, np.full(fine.size, 4 * WHITE))
    write("flicker.txt", fine, FLICKER / fine)

    nan = np.full(fine.size, WHITE)
    write("nan.txt", fine, nan)
    text = (HERE / "nan.txt").read_text().splitlines()
    text[50] = text[50].split()[0] + "  nan"
    (HERE / "nan.txt").write_text("\n".join(text) + "\n")

    negative = np.full(fine.size, WHITE)
    negative[80] = -WHITE
    write("negative.txt", fine, negative)

    kept = np.ones(fine.size, dtype=bool)
    kept[100] = False
    write("missing_row.txt", fine[kept], np.full(np.count_nonzero(kept), WHITE))

    short = grid(20, stop=1e4)
    write("short.txt", short, np.full(short.size, WHITE))

    text = (HERE / "white.txt").read_text().splitlines()
    text[30] = text[30].replace("e-14", "e-1x")
    (HERE / "garbled.txt").write_text("\n".join(text) + "\n")

    # a folder of the bench's three files: one res_xhigh_po with 100 ohm heads and a 10 kohm body,
    # a pnp with white noise and a switch with a negative share
    folder = HERE / "folder"
    folder.mkdir(exist_ok=True)
    write("folder/noise.txt", fine, np.full(fine.size, WHITE))
    coarse = grid(4)
    head = np.full(coarse.size, 1e-18)
    switch = np.full(coarse.size, -4e-18)
    pnp = np.full(coarse.size, WHITE) - 2 * head - switch
    write_table("folder/contributions.txt", {
        "frequency": coarse,
        "onoise_spectrum": np.full(coarse.size, WHITE),
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend1": head,
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend1_thermal": head,
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend1_1overf": np.zeros(coarse.size),
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend2": head,
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend2_thermal": head,
        "onoise_r.xdut.xmacro.xcore.x0.x0.rend2_1overf": np.zeros(coarse.size),
        "onoise_q.xdut.xmacro.xcore.x50.qsky130_fd_pr__pnp_05v5_w3p40l3p40": pnp,
        "onoise_q.xdut.xmacro.xcore.x50.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": pnp,
        "onoise.m.xdut.xmacro.xota.xmbsw.msky130_fd_pr__nfet_g5v0d10v5": switch,
        "onoise.m.xdut.xmacro.xota.xmbsw.msky130_fd_pr__nfet_g5v0d10v5.id": switch,
    })
    instance = "xdut.xmacro.xcore.x0.x0"
    (folder / "xhigh_po.txt").write_text(
        f"  1786 : r.{instance}.rend1 xdut.xmacro.xcore.na {instance}.t1 {instance}:reshead r=   1.0e+02   \n"
        f"  1787 : r.{instance}.rend2 {instance}.t2 xdut.xmacro.xcore.nb {instance}:reshead r=   1.0e+02   \n"
        f"  1790 : b.{instance}.brbody {instance}.t1 {instance}.t2 i= v({instance}.t1,{instance}.t2)"
        f" / ( ( (    1.0e+04    ) * (   1.0000000000e+00 ) ) ) reciproctc=1 reciprocm=0\n")


if __name__ == "__main__":
    main()
