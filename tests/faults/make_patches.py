# ------------------------------------------------------------------------------
# make_patches.py : writes the device-description fault patches
# ------------------------------------------------------------------------------
# Run from the project root after cells/opamp/opamp.toml or
# cells/integrator/integrator.toml changes, because each patch carries the
# description's lines as context.

import re
import subprocess
import tempfile
from pathlib import Path

OPAMP      = Path("cells/opamp/opamp.toml")
INTEGRATOR = Path("cells/integrator/integrator.toml")
FAULTS     = Path("tests/faults")


class FaultError(ValueError):
    pass


def value(text, device, key):
    match = re.search(r"\[device\.%s\]\n(?:[^\[].*\n)*?%s\s*=\s*([^\n]+)\n" % (device, key), text)
    if not match:
        raise FaultError(f"device {device} has no {key}")
    return float(match.group(1))


def scale(text, devices, key, factor):
    for device in devices:
        new = value(text, device, key) * factor
        pattern = r"(\[device\.%s\]\n(?:[^\[].*\n)*?%s\s*=\s*)[^\n]+\n" % (device, key)
        text = re.sub(pattern, lambda match: f"{match.group(1)}{new}\n", text, count=1)
    return text


def halve(text, devices, key):
    return scale(text, devices, key, 0.5)


def delete(text, devices):
    for device in devices:
        text, count = re.subn(r"\[device\.%s\]\n(?:[^\[].*\n)*?\n" % device, "", text, count=1)
        if count != 1:
            raise FaultError(f"no device {device}")
    return text


def pin_net(text, device, pin):
    pattern = r"\[device\.%s\]\n(?:[^\[].*\n)*?pins\s*=\s*\{[^}\n]*\b%s\s*=\s*\"([^\"]*)\"" % (device, pin)
    match = re.search(pattern, text)
    if not match:
        raise FaultError(f"device {device} has no pin {pin}")
    return match


def move_pin(text, device, pin, net):
    match = pin_net(text, device, pin)
    if match.group(1) == net:
        raise FaultError(f"pin {pin} of {device} is already on {net}")
    return text[:match.start(1)] + net + text[match.end(1):]


def swap_pins(text, device, first, second):
    nets = pin_net(text, device, first).group(1), pin_net(text, device, second).group(1)
    if nets[0] == nets[1]:
        raise FaultError(f"pins {first} and {second} of {device} are both on {nets[0]}")
    return move_pin(move_pin(text, device, first, nets[1]), device, second, nets[0])


def patch(description, original, changed, head):
    with tempfile.TemporaryDirectory() as folder:
        before, after = Path(folder) / "before", Path(folder) / "after"
        before.write_text(original)
        after.write_text(changed)
        result = subprocess.run(["diff", "-u", "--label", f"a/{description}", "--label", f"b/{description}",
                                 str(before), str(after)], capture_output=True, text=True)
    if result.returncode != 1:
        raise SystemExit(f"diff found no change for: {head.splitlines()[0]}")
    origin = f"Written by tests/faults/make_patches.py from {description}.\n"
    return head + origin + "\n" + result.stdout


# ------------------------------------------------------------------------------
# Opamp faults
# ------------------------------------------------------------------------------

def opamp_faults(text):
    return {
        "half_input_pair.patch": (
            halve(text, ("m1", "m2"), "w"),
            "Deliberate test bug: halves the finger width of both input-pair devices in\n"
            "the device description, so the rebuilt schematic and layout carry a pair of\n"
            "half the width.\n"),
        "half_miller.patch": (
            halve(text, ("ccp", "ccn"), "w"),
            "Deliberate test bug: halves the width, and so the area and capacitance, of\n"
            "both Miller capacitors in the device description.\n"),
        "stuck_hold.patch": (
            scale(text, ("rdly",), "l", 20),
            "Deliberate test bug: makes the hold-delay resistor twenty times longer, so\n"
            "the input holds stay on for the whole wake-up window and the probe step\n"
            "after it.\n"),
        "no_release_switch.patch": (
            delete(text, ("mrel", "mrelp")),
            "Deliberate test bug: deletes the bias release switch, both of its devices,\n"
            "from the device description, so nothing carries the external bias current\n"
            "into the diode.\n"),
        "norc_source_on_zn.patch": (
            move_pin(text, "mnorc", "s", "zn"),
            "Deliberate test bug: moves the source of the hold NOR's pd pfet from vdd\n"
            "to the nulling node zn, so the NOR's pull-up runs from an analog node and\n"
            "holdb no longer reaches vdd with pd low.\n"),
        "no_output_hold_nfet.patch": (
            delete(text, ("mhopn",)),
            "Deliberate test bug: deletes the nfet of outp's output hold, so outp is\n"
            "held to vcm in power-down by the hold's pfet alone.\n"),
        "nora_drain_on_norm.patch": (
            move_pin(text, "mnora", "d", "norm"),
            "Deliberate test bug: moves the drain of the hold NOR's pd nfet from holdb\n"
            "to the NOR's series node norm, so when pd rises that nfet no longer pulls\n"
            "holdb down directly.\n"),
        "minvn_drain_on_nb.patch": (
            move_pin(text, "minvn", "d", "nb"),
            "Deliberate test bug: moves the drain of the pd inverter's nfet from pdb to\n"
            "the bias node nb, so pdb has no pull-down of its own when pd rises and\n"
            "falls only through the hold-delay resistor into dly.\n"),
    }


# ------------------------------------------------------------------------------
# Integrator faults
# ------------------------------------------------------------------------------

def integrator_faults(text):
    return {
        "tie3n_drain_gate_swapped.patch": (
            swap_pins(text, "tie3n", "d", "g"),
            "Deliberate test bug: swaps the drain and gate of tie3n, the nfet that ties\n"
            "bit 3's bank node sb3n to vcm while the bit is off. With bit 3 off, no\n"
            "device then holds sb3n, so it floats. With bit 3 on, the tie conducts from\n"
            "vcm into trimb3, which the trim inverter holds low.\n"),
    }


def main():
    for description, faults in ((OPAMP, opamp_faults), (INTEGRATOR, integrator_faults)):
        text = description.read_text()
        try:
            changes = faults(text)
        except FaultError as error:
            raise SystemExit(f"{description}: {error}") from error
        for name, (changed, head) in changes.items():
            (FAULTS / name).write_text(patch(description, text, changed, head))
            print(f"wrote {FAULTS / name}")


if __name__ == "__main__":
    main()
