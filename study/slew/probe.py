"""Slew bench on an extracted OTA with ammeters in M5, M1, M2 and Cc."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path("/opt/pdk/sky130A/libs.tech/combined")

# Nets of Magic's flat netlist, named by the labels and the wells it found
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias", "pd")


def corner_header(name, config):
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff/ota.limits.toml").read_text())["corner"]}
    corners |= {corner["name"]: corner for corner in tomllib.loads(config.read_text()).get("corner", [])}
    if name not in corners:
        raise SystemExit(f"probe.py: no corner {name}")
    corner = corners[name]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "typical")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "typical")
    lines = [f"* slew with ammeters at {name}"] + [f".param {item}=0" for item in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {item}=1" for item in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {PDK}/continuous/parameters_fet_{corner['process']}.spice",
              f".include {PDK}/continuous/parameters_res_{res.replace('typical', 'nom')}.spice",
              f".include {PDK}/continuous/parameters_cap_{cap.replace('typical', 'nom')}.spice"]
    lines += [f".include {PDK}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {PDK}/corners/{corner['process']}.spice",
              f".include {PDK}/corners/{corner['process']}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def probed(netlist, nets):
    """The flat netlist as subcircuit ota, with a 0 V source at M5's, M1's and M2's drains and at Cc's bottom plate."""
    text = netlist.read_text()
    if ".subckt flat" not in text:
        raise SystemExit(f"probe.py: {netlist} is not Magic's flat netlist")
    found = {"m5": 0, "m1": 0, "m2": 0, "cc": 0}
    out = [f".subckt ota {' '.join(nets[port] for port in PORTS)}"]
    for line in text.splitlines():
        if line.startswith((".subckt", ".ends", "*")):
            continue
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "fet_01v8" in words[5]:
            drain, gate, source = words[1:4]

            # Route each device's drain through its group's ammeter
            group = {(nets["ibias"], nets["tail"]): "m5", (nets["inn"], nets["mir"]): "m1",
                     (nets["inp"], nets["n1"]): "m2"}.get((gate, drain))
            if group is None:
                group = {(nets["ibias"], nets["tail"]): "m5", (nets["inn"], nets["mir"]): "m1",
                         (nets["inp"], nets["n1"]): "m2"}.get((gate, source))
                if group:
                    words[3] = f"probe_{group}"
            else:
                words[1] = f"probe_{group}"
            if group:
                found[group] += 1
        if words and "cap_mim_m3_1" in line:
            words[1 if words[1] == nets["z"] else 2] = "probe_cc"
            found["cc"] += 1
        out.append(" ".join(words))
    missing = [group for group, count in found.items() if not count]
    if missing:
        raise SystemExit(f"probe.py: {netlist} has no device of {', '.join(missing)}")
    out += [f"vprobe_m5 probe_m5 {nets['tail']} 0", f"vprobe_m1 probe_m1 {nets['mir']} 0",
                  f"vprobe_m2 probe_m2 {nets['n1']} 0", f"vprobe_cc {nets['z']} probe_cc 0"]
    print(f"probe.py: ammeters on {found}", file=sys.stderr)
    return out


BENCH = """
.param cl={cl} vcm=0.3 ibias=10u cin=1p cf=1p rbias=100meg vrest=0.4 vbias='2*vcm - vrest'
vdd vdd 0 {{vdd}}
vin inp 0 {{vcm}}
vpd pd 0 0
ib ibias 0 {{ibias}}
xdut vdd 0 inp inn out ibias pd ota
cl out 0 {{cl}}
vstep step 0 pulse(1 0 1u 1n 1n 2u 10u)
cin step inn {{cin}}
cf out inn {{cf}}
rf out inn {{rbias}}
rb vb inn {{rbias}}
vb vb 0 {{vbias}}
.option rshunt=1e12
.control
tran 1n 5u 0 1n
meas tran rise_20 when v(out)=0.6 rise=1
meas tran rise_80 when v(out)=1.2 rise=1
let sr_rise_vus = 0.6/(rise_80 - rise_20)/1e6
meas tran i5_ua avg i(v.xdut.vprobe_m5) from=rise_20 to=rise_80
meas tran i1_ua avg i(v.xdut.vprobe_m1) from=rise_20 to=rise_80
meas tran i2_ua avg i(v.xdut.vprobe_m2) from=rise_20 to=rise_80
meas tran icc_ua avg i(v.xdut.vprobe_cc) from=rise_20 to=rise_80
meas tran tail_from find v(xdut.{tail}) at=rise_20
meas tran tail_to find v(xdut.{tail}) at=rise_80
meas tran inn_from find v(inn) at=rise_20
meas tran inn_to find v(inn) at=rise_80
let tail_per_out = (tail_to - tail_from)/0.6
let inn_per_out = (inn_to - inn_from)/0.6
print sr_rise_vus i5_ua*1e6 i1_ua*1e6 i2_ua*1e6 icc_ua*1e6 tail_per_out inn_per_out
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's flat.spice of the cell")
    parser.add_argument("--config", type=Path, required=True, help="the point's signoff configuration")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cl", required=True, help="load, as 10p")
    parser.add_argument("--nets", required=True,
                        help="the flat netlist's names of vdd,vss,inp,inn,out,ibias,pd,tail,mir,n1,z, in that order")
    parser.add_argument("--out", type=Path, required=True, help="folder for the deck and its output")
    arguments = parser.parse_args()
    names = arguments.nets.split(",")
    keys = (*PORTS, "tail", "mir", "n1", "z")
    if len(names) != len(keys):
        raise SystemExit(f"probe.py: --nets needs {len(keys)} names, not {len(names)}")
    nets = dict(zip(keys, names))
    if not arguments.netlist.is_file():
        raise SystemExit(f"probe.py: {arguments.netlist} is missing")

    # Write the deck and run it
    arguments.out.mkdir(parents=True, exist_ok=True)
    deck = arguments.out / "slew_probe.sp"
    lines = corner_header(arguments.corner, arguments.config) + probed(arguments.netlist, nets) + [".ends ota"]
    tail = re.sub(r"[#]", r"#", nets["tail"])
    deck.write_text("\n".join(lines) + BENCH.format(cl=arguments.cl, tail=tail))
    run = subprocess.run(["ngspice", "-b", str(deck.resolve())], capture_output=True, text=True, cwd=arguments.out)
    (arguments.out / "slew_probe.out").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+(?:\*1e6)?)\s+=\s+(\S+)", run.stdout, re.M))
    wanted = ("sr_rise_vus", "i5_ua*1e6", "i1_ua*1e6", "i2_ua*1e6", "icc_ua*1e6", "tail_per_out", "inn_per_out")
    if run.returncode or any(name not in figures for name in wanted):
        raise SystemExit(f"probe.py: ngspice gave no figures; see {arguments.out / 'slew_probe.out'}")
    for name in wanted:
        print(f"{name.replace('*1e6', '')} = {figures[name]}")


if __name__ == "__main__":
    main()
