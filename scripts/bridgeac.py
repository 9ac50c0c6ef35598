"""The bridge's centre: its own, each half's legs driven in phase into a virtual ground, or loaded by the
buffer, driven through 150 ohm legs with the choppers static and the buffer biased by the bias cell."""

import numpy as np

import measure
import openloop
import spicerun

# VC1 held at the replica of the buffer's mirror diode, where the loop locks it
VC1 = None


def fixture(vdd, netlist, vc1=VC1):
    legs = []
    for index in range(3):
        legs.append(f"rp{index} ap lp{index} 150")
        legs.append(f"rn{index} an ln{index} 150")
    return "\n".join(legs + [
        f"vsup vdd 0 {vdd}",
        "vap ap 0 dc 0 ac 1",
        "van an 0 dc 0 ac -1",
        "xbr lp0 lp1 lp2 ln0 ln1 ln2 bp bn 0 bridge",
        "vmp bp bpi 0",
        "vmn bn bni 0",
        openloop.bias_lines(netlist),
        "evc1 vc1 0 rep 0 1" if vc1 is None else f"vvc1 vc1 0 {vc1:.6f}",
        "xcb vdd 0 bpi bni vdd 0 vdd 0 ib vc1 rep cb",
        # the bridge's middle nodes reach dc only through rsil into the buffer's inputs, and newton
        # from zero met a singular matrix there at ss_cold once vc1 followed rep
        f".nodeset v(bpi)={openloop.BRIDGE_LEVEL} v(bni)={openloop.BRIDGE_LEVEL}",
    ])


def centres(env, folder, vdd, temps, name="centre", vc1=VC1):
    """Centre frequency at each temperature."""
    control = []
    for index, kelvin in enumerate(temps):
        control += [f"option temp={kelvin}", "ac lin 801 50k 800k",
                    "let phase = cph(i(vmp) - i(vmn))", f"wrdata {name}_{index}.txt phase"]
    body = "\n".join([name, f".include {env['header']}", f".include {env['netlist']}",
                      fixture(vdd, env["netlist"], vc1), ".control", "set num_threads=1", *control,
                      ".endc", ".end"]) + "\n"
    spicerun.run(folder, name, body)
    result = []
    for index in range(len(temps)):
        table = np.loadtxt(folder / f"{name}_{index}.txt")
        result.append(measure.phase_zero(table[:, 0], table[:, 1]))
    return result


def alone(env, folder, temp, name="alone"):
    """The bridge's own centre at one temperature: the phase zero of its output current with each half's
    legs driven in phase into a virtual ground."""
    body = "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        "vap ap 0 dc 0 ac 1",
        "van an 0 dc 0 ac -1",
        "xbr ap ap ap an an an bp bn 0 bridge",
        "vmp bp 0 0",
        "vmn bn 0 0",
        ".control", "set num_threads=1", f"option temp={temp}", "ac lin 801 50k 800k",
        "let phase = cph(i(vmp) - i(vmn))", f"wrdata {name}.txt phase", ".endc", ".end"]) + "\n"
    spicerun.run(folder, name, body)
    table = np.loadtxt(folder / f"{name}.txt")
    return measure.phase_zero(table[:, 0], table[:, 1])
