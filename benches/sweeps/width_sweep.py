"""Diode width sweep of the multiplier through the L-match."""

import argparse
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

FREQ = 915e6
OMEGA = 2 * np.pi * FREQ
SOURCE_OHMS = 50.0
PAD_F = 100e-15
INDUCTOR_Q = 40.0
CMIM_F_PER_UM2 = 1.5e-15
CMIM_MIN_SIDE_UM = 7.0
HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

HEADER = """.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.include {here}/multiplier_w.spice
.options reltol=1e-4 method=gear
"""

CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss": ("ss", "wcs", "wcs", 0), "ff": ("ff", "bcs", "bcs", 70)}


def well_cap(width_um, fingers, length_um=0.5):
    """N-well to substrate capacitance at 0 V from the kit's junction figures."""
    side_a = width_um / fingers + 3.0
    side_b = fingers * length_um + (fingers + 1) * 0.34 + 2.0
    return 70.13e-18 * side_a * side_b + 471.3e-18 * 2 * (side_a + side_b)


def fingers_for(width_um):
    return max(2, int(round(width_um / 10.0)))


def run_deck(folder, name, body, corner):
    process, res, cap, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n" + HEADER.format(models=KIT / "models", process=process, res=res,
                                                  cap=cap, temp=temp, here=HERE) + body + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    data = folder / f"{name}.dat"
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed in {folder / name}")
    return np.loadtxt(data, skiprows=1)


def fundamental(time, signal, cycles):
    """Complex amplitude of the RF fundamental over the last whole cycles."""
    period = 1.0 / FREQ
    start = time[-1] - cycles * period
    keep = time >= start
    phasor = np.exp(-1j * OMEGA * time[keep])
    return 2 * np.trapezoid(signal[keep] * phasor, time[keep]) / (cycles * period)


def instance(width_um, length_um=0.5, pump_f=2e-12):
    fingers = fingers_for(width_um)
    return (f"Xm rfin rail 0 multiplier_w wd={width_um}u ngd={fingers} ld={length_um}u "
            f"cc={pump_f:.4g} cs={pump_f:.4g} cwell={well_cap(width_um, fingers, length_um):.4g}\n")


def admittance(folder, width_um, amplitude, load, corner, device):
    """Drive rfin hard with a sine and read Rin, Cin and the output power."""
    body = (f"Vin drive 0 sin(0 {amplitude} {FREQ})\nVm drive rfin 0\n" + instance(width_um, *device) +
            f"RL rail 0 {load}\nCL rail 0 10p\n.control\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\noption numdgt=7\ntran 20p 3u 2.5u 20p\n"
            f"wrdata adm.dat v(rfin) i(vm) v(rail)\n.endc")
    data = run_deck(folder, "adm", body, corner)
    time, vin, iin, rail = data.T
    voltage = fundamental(time, vin, 400)
    current = fundamental(time, iin, 400)
    conductance = current / voltage
    keep = time >= time[-1] - 400 / FREQ
    return {"rin": 1 / conductance.real, "cin": conductance.imag / OMEGA,
            "pin": 0.5 * (voltage * np.conj(current)).real,
            "pout": np.mean(rail[keep] ** 2) / load}


def lmatch(rin, cin):
    """Series L and shunt cmim for a 50 ohm source, or the least cmim where the load is too capacitive."""
    quality = np.sqrt(rin / SOURCE_OHMS - 1)
    total = quality / (OMEGA * rin)
    shunt = total - cin - PAD_F
    least = CMIM_F_PER_UM2 * CMIM_MIN_SIDE_UM ** 2
    if shunt < least:
        shunt = least
        total = cin + PAD_F + least
    load = rin / (1 + 1j * OMEGA * total * rin)
    inductance = -load.imag / OMEGA
    return inductance, shunt, load.real


def through_match(folder, width_um, inductance, shunt, load, pin_dbm, corner, device):
    vs = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))
    side = np.sqrt(shunt / CMIM_F_PER_UM2)
    resistance = OMEGA * inductance / INDUCTOR_Q
    body = (f"Vs src 0 sin(0 {vs:.5g} {FREQ})\nRs src n1 50\nL1 n1 n2 {inductance:.5g}\n"
            f"RL1 n2 rfin {resistance:.4g}\nCpad rfin 0 100f\nXcm rfin 0 cap_cmim w={side:.3f}u l={side:.3f}u\n" +
            instance(width_um, *device) + f"RL rail 0 {load}\nCL rail 0 10p\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            "tran 20p 4u 3.5u 20p\n"
            "wrdata thru.dat v(rail) v(rfin) v(xm.a1) i(v.xm.vsense)\n.endc")
    data = run_deck(folder, "thru", body, corner)
    time, rail, rfin, node_a1, diode = data.T
    peak = np.argmax(diode)
    pav = 1e-3 * 10 ** (pin_dbm / 10)
    return {"rail": rail.mean(), "pce": 100 * np.mean(rail ** 2) / load / pav,
            "vrf": np.abs(fundamental(time, rfin, 400)),
            "vd_peak": node_a1[peak] * -1.0, "id_peak": diode[peak]}


def sweep_width(width_um, args):
    folder = Path(args.out) / f"w{width_um:g}"
    device = (args.length, args.pump)
    points = [admittance(folder / f"v{amplitude:g}", width_um, amplitude, args.load, args.corner, device)
              for amplitude in (0.6, 0.8)]
    target = args.match_efficiency * 1e-3 * 10 ** (args.pin_dbm / 10)
    lower, upper = points
    share = np.clip(np.log(target / lower["pin"]) / np.log(upper["pin"] / lower["pin"]), 0, 1)
    rin = lower["rin"] + share * (upper["rin"] - lower["rin"])
    cin = lower["cin"] + share * (upper["cin"] - lower["cin"])
    inductance, shunt, real_part = lmatch(rin, cin)
    result = through_match(folder / "thru", width_um, inductance, shunt, args.load, args.pin_dbm,
                           args.corner, device)
    return dict(width=width_um, rin=rin, cin=cin, inductance=inductance, shunt=shunt,
                real_part=real_part, **result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--widths", default="20,40,80,160,240,400")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--load", type=float, default=50e3)
    parser.add_argument("--pin-dbm", type=float, default=-10.0)
    parser.add_argument("--match-efficiency", type=float, default=0.85)
    parser.add_argument("--length", type=float, default=0.5, help="diode length in um")
    parser.add_argument("--pump", type=float, default=2e-12, help="pump capacitor in F")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/sweeps/width")
    args = parser.parse_args()
    widths = [float(text) for text in args.widths.split(",")]

    # run widths in parallel, one ngspice thread each
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda width: sweep_width(width, args), widths))

    header = ("| W (um) | Rin (kohm) | Cin (fF) | Ls (nH) | cmim (fF) | Re Z (ohm) | Vrf (V) | "
              "Vd at peak (V) | Id peak (uA) | rail (V) | pce (%) |")
    print(header)
    print("|" + "---|" * 11)
    for row in rows:
        print(f"| {row['width']:g} | {row['rin'] / 1e3:.2f} | {row['cin'] * 1e15:.0f} | "
              f"{row['inductance'] * 1e9:.1f} | {row['shunt'] * 1e15:.0f} | {row['real_part']:.0f} | "
              f"{row['vrf']:.3f} | {row['vd_peak']:.3f} | {row['id_peak'] * 1e6:.0f} | "
              f"{row['rail']:.3f} | {row['pce']:.1f} |")


if __name__ == "__main__":
    main()
