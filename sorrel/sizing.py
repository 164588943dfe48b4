"""gm/ID and fT tables of the kit's npn13G2 and MOS devices, from ngspice sweeps (make sizing)."""

import argparse
import csv
import math
import re
from pathlib import Path

import numpy

from . import kit

TEMPERATURES = (-40, 27, 85)
PROBE_HZ = 20e9
ROW = re.compile(r"^row\s+(.*)$", re.M)
HBT_AREA_UM2 = 0.96 * 0.12

MOS = {
    "lv": {"model": "sg13_lv", "vdd": 1.2, "lengths": (0.13e-6, 0.5e-6)},
    "hv": {"model": "sg13_hv", "vdd": 2.5, "lengths": (0.45e-6, 1.0e-6)},
}


def _rows(log):
    found = []
    for line in ROW.findall(log):
        found.append({key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)})
    if not found:
        raise RuntimeError("the sweep printed no rows")
    return found


def hbt_deck(temp, nx=1, vce=1.0):
    steps = " ".join(f"{0.60 + 0.01 * step:.2f}" for step in range(43))
    return f"""* npn13G2 current density sweep
{kit.model_lines(dict(kit.corners()['tt'], temp=temp))}
vce c 0 {vce}
vbe b 0 dc 0.8 ac 1
xq c b 0 0 npn13G2 Nx={nx}
.control
foreach v {steps}
  alter vbe dc = $v
  op
  let ic = -i(vce)
  let ib = -i(vbe)
  set icval = "$&ic"
  set ibval = "$&ib"
  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
  let h21 = mag(i(vce) / i(vbe))
  echo row vbe=$v ic=$icval ib=$ibval h21=$&h21
  destroy all
end
.endc
.end
"""


def mos_deck(flavour, polarity, length, temp=27):
    device = MOS[flavour]
    width = 10e-6
    vds = device["vdd"] / 2
    sign = 1 if polarity == "n" else -1
    steps = " ".join(f"{device['vdd'] * step / 48:.4f}" for step in range(1, 49))
    perimeter = 2 * (width + 0.34e-6)
    return f"""* {device['model']}_{polarity}mos gm/ID sweep
{kit.model_lines(dict(kit.corners()['tt'], temp=temp))}
vds d 0 {sign * vds}
vgs g 0 dc 0 ac 1
xm d g 0 0 {device['model']}_{polarity}mos w={width:g} l={length:g} ng=1 as={width * 0.34e-6:g} ad={width * 0.34e-6:g} ps={perimeter:g} pd={perimeter:g}
.control
foreach v {steps}
  let vg = {sign} * $v
  alter vgs dc = $&vg
  op
  let id = -i(vds) * {sign}
  set idval = "$&id"
  ac lin 1 1e9 1e9
  let cgg = abs(imag(i(vgs)) / (2 * pi * 1e9))
  echo row vgs=$v id=$idval cgg=$&cgg
  destroy all
end
.endc
.end
"""


def hbt_table(folder):
    rows = []
    for temp in TEMPERATURES:
        log = kit.run(hbt_deck(temp), folder / f"npn13g2_{temp}")
        for row in _rows(log):
            if row["ic"] <= 0 or row["ib"] <= 0:
                continue
            rows.append({
                "temp_c": temp, "vbe_v": row["vbe"], "ic_ma": row["ic"] * 1e3,
                "jc_ma_um2": row["ic"] * 1e3 / HBT_AREA_UM2, "beta": row["ic"] / row["ib"],
                "gm_ms": 0.0, "ft_ghz": row["h21"] * PROBE_HZ / 1e9,
            })
    for temp in TEMPERATURES:
        group = [row for row in rows if row["temp_c"] == temp]
        vbe = numpy.array([row["vbe_v"] for row in group])
        ic = numpy.array([row["ic_ma"] for row in group])
        for row, gm in zip(group, numpy.gradient(ic, vbe)):
            row["gm_ms"] = gm
    return rows


def mos_table(folder, flavour, width_um=10.0):
    rows = []
    for polarity in "np":
        for length in MOS[flavour]["lengths"]:
            log = kit.run(mos_deck(flavour, polarity, length), folder / f"{flavour}_{polarity}_{length * 1e9:.0f}")
            found = [row for row in _rows(log) if row["id"] > 1e-12]
            vgs = numpy.array([row["vgs"] for row in found])
            current = numpy.array([row["id"] for row in found])
            gm = numpy.gradient(current, vgs)
            for row, slope in zip(found, gm):
                rows.append({
                    "device": f"{MOS[flavour]['model']}_{polarity}mos", "l_um": length * 1e6, "vgs_v": row["vgs"],
                    "id_ua_um": row["id"] / width_um * 1e6, "gm_id": slope / row["id"],
                    "ft_ghz": slope / (2 * math.pi * row["cgg"]) / 1e9 if row["cgg"] > 0 else 0.0,
                })
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot.subplots(1, 2, figsize=(8, 3.2))


def _save(figure, panels, path):
    from matplotlib import pyplot

    for axes in panels:
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def plot_hbt(rows, path):
    figure, (left, right) = _figure()
    for temp in TEMPERATURES:
        group = [row for row in rows if row["temp_c"] == temp and row["ic_ma"] > 0.02]
        ic = [row["ic_ma"] for row in group]
        left.semilogx(ic, [row["ft_ghz"] for row in group], label=f"{temp} C")
        right.semilogx(ic, [row["vbe_v"] for row in group], label=f"{temp} C")
    left.set(xlabel="Ic per Nx (mA)", ylabel="fT (GHz)", title="npn13G2, Vce 1.0 V")
    right.set(xlabel="Ic per Nx (mA)", ylabel="Vbe (V)", title="npn13G2, Vce 1.0 V")
    _save(figure, (left, right), path)


def plot_mos(rows, flavour, path):
    figure, (left, right) = _figure()
    for device in sorted({row["device"] for row in rows}):
        for length in sorted({row["l_um"] for row in rows}):
            group = [row for row in rows if row["device"] == device and row["l_um"] == length and row["gm_id"] < 30 and row["id_ua_um"] > 1e-3]
            label = f"{device[-4]}mos L {length:g} um"
            left.semilogy([row["gm_id"] for row in group], [row["id_ua_um"] for row in group], label=label)
            right.plot([row["gm_id"] for row in group], [row["ft_ghz"] for row in group], label=label)
    left.set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", title=f"{MOS[flavour]['model']}, |VDS| = VDD/2")
    right.set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title=f"{MOS[flavour]['model']}, 27 C")
    _save(figure, (left, right), path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--plots", default="doc/img")
    args = parser.parse_args(argv)
    out, plots = Path(args.out), Path(args.plots)
    out.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    rows = hbt_table(out / "runs")
    write_csv(rows, out / "npn13g2.csv")
    plot_hbt(rows, plots / "sizing_npn13g2.png")
    for flavour in MOS:
        rows = mos_table(out / "runs", flavour)
        write_csv(rows, out / f"{MOS[flavour]['model']}.csv")
        plot_mos(rows, flavour, plots / f"sizing_{MOS[flavour]['model']}.png")
    print(f"tables in {out}, plots in {plots}")


if __name__ == "__main__":
    main()
