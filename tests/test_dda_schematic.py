"""The DDA schematic against the netlist that the sizing check simulated.

xschem/dda/dda.sch must be what xschem/dda/draw.tcl writes, and its xschem
netlist (build/netlist/dda.spice) must hold the same devices, on the same
nets and with the same sizes, as the netlist that sizing/check/netlist.tcl
writes from the same sizes file: two writers of one circuit that share no
code. Run from the repository root after make build/netlist/dda.spice."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIZES = os.environ.get("SIZING_SIZES", "sizing/dda_sizes.tcl")
NETLIST = os.path.join(ROOT, "build", "netlist", "dda.spice")
failures = []


class NetlistError(Exception):
    pass


def report(name, ok, detail):
    print("%s %s: %s" % ("pass" if ok else "FAIL", name, detail))
    if not ok:
        failures.append(name)


def length(text):
    """A SPICE length in um: 48u, 4.8e-05 and 48e-6 are all 48."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise NetlistError("length %s is not a number" % text)
    value = float(match.group(1))
    return round(value if match.group(2) else value * 1e6, 6)


def devices(path, subckt="dda"):
    """The devices of a subcircuit as a sorted list of (model, nets, w, l),
    names left out, since the two writers name instances differently."""
    if not os.path.isfile(path):
        raise NetlistError("no netlist %s" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == subckt:
            inside = True
            continue
        if words[0] == ".ends" and inside:
            break
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise NetlistError("%s: unexpected line in .subckt %s: %s" % (path, subckt, line))
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        for key in ("w", "l"):
            if key not in fields:
                raise NetlistError("%s: %s has no %s" % (path, words[0], key))
        for key, allowed in (("m", "1"), ("ng", "1"), ("b", "0")):
            if fields.get(key, allowed) != allowed:
                raise NetlistError("%s: %s has %s=%s" % (path, words[0], key, fields[key]))
        found.append((model, tuple(nets), length(fields["w"]), length(fields["l"])))
    if not inside:
        raise NetlistError("%s holds no .subckt %s" % (path, subckt))
    if not found:
        raise NetlistError("%s: .subckt %s is empty" % (path, subckt))
    return sorted(found)


def differences(left, right):
    """Devices in one list and not in the other, both ways."""
    only_left = [device for device in left if device not in right]
    only_right = [device for device in right if device not in left]
    return only_left, only_right


def compare(name, schematic_path, reference_path):
    try:
        schematic = devices(schematic_path)
        reference = devices(reference_path)
    except NetlistError as error:
        report(name, False, str(error))
        return False
    only_schematic, only_reference = differences(schematic, reference)
    same = not only_schematic and not only_reference and len(schematic) == len(reference)
    detail = "%d devices against %d" % (len(schematic), len(reference))
    if only_schematic:
        detail += "; only in the schematic: %s" % (only_schematic[:3],)
    if only_reference:
        detail += "; only in the reference: %s" % (only_reference[:3],)
    report(name, same, detail)
    return same


def expect_failure(name, function):
    """A case that must be refused: it counts as a pass only when it fails."""
    global failures
    kept = list(failures)
    with open(os.devnull, "w") as quiet:
        stdout = sys.stdout
        sys.stdout = quiet
        try:
            result = function()
        finally:
            sys.stdout = stdout
    failures = kept
    report(name, result is False, "refused" if result is False else "accepted")


def main():
    with tempfile.TemporaryDirectory() as folder:
        # the committed schematic is the one that its generator writes now
        drawn = os.path.join(folder, "dda.sch")
        done = subprocess.run(["tclsh", os.path.join(ROOT, "xschem", "dda", "draw.tcl"), drawn])
        if done.returncode != 0:
            report("schematic_current", False, "draw.tcl failed")
        else:
            with open(drawn) as new, open(os.path.join(ROOT, "xschem", "dda", "dda.sch")) as old:
                report("schematic_current", new.read() == old.read(),
                       "xschem/dda/dda.sch against draw.tcl's output")

        # the schematic's netlist against the sizing check's netlist
        reference = os.path.join(folder, "reference.spice")
        done = subprocess.run(["tclsh", os.path.join(ROOT, "sizing", "check", "netlist.tcl"),
                               os.path.join(ROOT, SIZES), reference])
        if done.returncode != 0:
            report("schematic_netlist", False, "sizing/check/netlist.tcl failed")
        else:
            compare("schematic_netlist", NETLIST, reference)

            # cases that the comparison must refuse
            expect_failure("case_size_changed", lambda: compare(
                "case", os.path.join(CASES, "dda_netlist_size_changed.spice"), reference))
            expect_failure("case_net_swapped", lambda: compare(
                "case", os.path.join(CASES, "dda_netlist_net_swapped.spice"), reference))
            expect_failure("case_device_missing", lambda: compare(
                "case", os.path.join(CASES, "dda_netlist_device_missing.spice"), reference))
            expect_failure("case_gate_bypass_missing", lambda: compare(
                "case", os.path.join(CASES, "dda_netlist_gate_bypass_missing.spice"), reference))
            expect_failure("case_garbled", lambda: compare(
                "case", os.path.join(CASES, "dda_netlist_garbled.spice"), reference))
            expect_failure("case_missing_file", lambda: compare(
                "case", os.path.join(CASES, "no_such_netlist.spice"), reference))

    if failures:
        print("FAIL %d of the schematic tests: %s" % (len(failures), " ".join(failures)))
        return 1
    print("pass every schematic test")
    return 0


if __name__ == "__main__":
    sys.exit(main())
