import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
import ihp_hdl21
from ihp_hdl21 import primitives as kit

from bakgain.sizing import SizingError, load

PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "rs", "rsb", "vdd", "vss")


def mos(device):
    params = ihp_hdl21.IhpMosParams(w=device.w * µ, l=device.l * µ, ng=device.fingers)
    return {"nmos": kit.LV_NMOS, "pmos": kit.LV_PMOS}[device.kind](params)


def resistor(device):
    params = ihp_hdl21.IhpResParams(w=device.w * µ, l=device.l * µ)
    return {"rppd": kit.RPPD, "rhigh": kit.RHIGH}[device.kind](params)


def capacitor(device):
    return kit.CAP_CMIM(ihp_hdl21.IhpCapParams(w=device.w * µ, l=device.l * µ))


def cell(name, ports):
    """An empty module with its ports, and a function that gives a net by name, made on first use."""
    module = h.Module(name=name)
    for port in ports:
        setattr(module, port, h.Port())
    nets = {port: getattr(module, port) for port in ports}

    def net(net_name):
        if net_name not in nets:
            nets[net_name] = module.add(h.Signal(name=net_name))
        return nets[net_name]

    return module, net


def ota(sizing):
    module, net = cell("ota", PORTS)

    def transistor(name, group, d, g, s, b):
        device = mos(sizing[group])(d=net(d), g=net(g), s=net(s), b=net(b))
        module.add(device, name=name)

    def pair(group, d, g, s, b):
        for side in ("p", "n"):
            pick = lambda x: x.format(side=side)
            transistor(f"{group}_{side}", group, pick(d), pick(g), pick(s), pick(b))

    # BIAS
    transistor("bias_reference", "bias_reference", "ibias", "ibias", "vss", "vss")
    transistor("bias_pmos_sink", "bias_pmos_sink", "bias_p", "ibias", "vss", "vss")
    transistor("bias_pmos_diode", "bias_pmos_diode", "bias_p", "bias_p", "vdd", "vdd")
    transistor("bias_pcascode_sink", "bias_pcascode_sink", "bias_pcascode", "ibias", "vss", "vss")
    transistor("bias_pcascode_diode", "bias_pcascode_diode", "bias_pcascode", "bias_pcascode", "vdd", "vdd")
    transistor("bias_ncascode_source", "bias_ncascode_source", "bias_ncascode", "bias_p", "vdd", "vdd")
    transistor("bias_ncascode_diode", "bias_ncascode_diode", "bias_ncascode", "bias_ncascode", "vss", "vss")

    # FIRST STAGE
    # The input pair sits in its own well, tied to the tail.
    transistor("tail", "tail", "tail", "bias_p", "vdd", "vdd")
    transistor("input_p", "input", "fold_p", "inp", "tail", "tail")
    transistor("input_n", "input", "fold_n", "inn", "tail", "tail")
    # An off dummy of one finger at each end of the pair's row, every terminal on the tail.
    dummy = mos(sizing["input"].one_finger())
    for side in ("left", "right"):
        module.add(dummy(d=net("tail"), g=net("tail"), s=net("tail"), b=net("tail")), name=f"input_dummy_{side}")
    pair("sink", "fold_{side}", "ibias", "vss", "vss")
    pair("cmfb_sink", "fold_{side}", "cmfb_gate", "vss", "vss")
    pair("ncascode", "first_{side}", "bias_ncascode", "fold_{side}", "vss")
    pair("pcascode", "first_{side}", "bias_pcascode", "top_{side}", "vdd")
    pair("psource", "top_{side}", "bias_p", "vdd", "vdd")

    # RESET
    # A transmission gate across the first stage's outputs, closed while the stage samples its input.
    transistor("reset_nmos", "reset_nmos", "first_p", "rs", "first_n", "vss")
    transistor("reset_pmos", "reset_pmos", "first_p", "rsb", "first_n", "vdd")

    # SECOND STAGE
    transistor("driver_p", "driver", "outp", "first_p", "vdd", "vdd")
    transistor("driver_n", "driver", "outn", "first_n", "vdd", "vdd")
    transistor("load_p", "load", "outp", "ibias", "vss", "vss")
    transistor("load_n", "load", "outn", "ibias", "vss", "vss")

    # COMPENSATION
    for side in ("p", "n"):
        out = net(f"out{side}")
        middle = net(f"zero_{side}")
        module.add(capacitor(sizing["miller"])(p=net(f"first_{side}"), n=middle), name=f"miller_{side}")
        module.add(resistor(sizing["nulling"])(p=middle, n=out, b=net("vss")), name=f"nulling_{side}")

    # CMFB
    for side in ("p", "n"):
        out = net(f"out{side}")
        module.add(resistor(sizing["sense_resistor"])(p=out, n=net("cm_sense"), b=net("vss")), name=f"sense_resistor_{side}")
        module.add(capacitor(sizing["sense_capacitor"])(p=out, n=net("cm_sense")), name=f"sense_capacitor_{side}")
    transistor("cmfb_tail", "cmfb_tail", "cmfb_tail", "ibias", "vss", "vss")
    transistor("cmfb_sense", "cmfb_pair", "sense_drain", "cm_sense", "cmfb_tail", "vss")
    transistor("cmfb_reference", "cmfb_pair", "reference_drain", "vcm", "cmfb_tail", "vss")
    transistor("cmfb_load_sense", "cmfb_load", "sense_drain", "sense_drain", "vdd", "vdd")
    transistor("cmfb_load_reference", "cmfb_load", "reference_drain", "reference_drain", "vdd", "vdd")
    transistor("cmfb_mirror", "cmfb_mirror", "cmfb_gate", "reference_drain", "vdd", "vdd")
    transistor("cmfb_diode", "cmfb_diode", "cmfb_gate", "cmfb_gate", "vss", "vss")
    return module


def spice(module, generator, path):
    """The module's SPICE netlist, headed by the generator and the sized point that wrote it."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    lines = [line for line in text.getvalue().splitlines() if not line.startswith("* Anonymous")]
    return f"* Generated by {generator} from {path}\n" + "\n".join(lines) + "\n"


def netlist(sizing):
    return spice(ota(sizing), "bakgain.circuits.ota", sizing.path)


def conditions(sizing):
    """The operating conditions of the sized point that the benches read."""
    return "\n".join([
        f"* Generated by bakgain.circuits.ota from {sizing.path}",
        f".param vcmi={sizing.vcmi:g}",
        f".param ibias_current={sizing.ibias_ua:g}u",
    ]) + "\n"


def command(prog, netlist, conditions, argv=None):
    """Read a sized point and write a cell's netlist and its conditions beside it, or nothing on an error."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("sizing")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        sizing = load(args.sizing)
        text = netlist(sizing)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    output.with_name(output.stem + "_conditions.spice").write_text(conditions(sizing))
    return 0


def main(argv=None):
    return command("bakgain-ota-netlist", netlist, conditions, argv)


if __name__ == "__main__":
    sys.exit(main())
