"""VDS less VDSAT of M1 to M4 at the operating point: VDS from the simulated cells, VDSAT from the schematic."""

import sys

import numpy as np

from benches.post import SCHEMATICS, enabled_deck, environment_file, report, run_deck, run_folder
from measure import RawFileError, find_plot, greatest, least, least_headroom, read_raw

FINGERS = 6

# each device's units, and its drain and source nodes
DEVICES = {
    "m1": ("xm1", "abcde", "v(xdut.xcore.d1)", "v(rfin)"),
    "m2": ("xm2", "abcdefghij", "v(xdut.xcore.d2)", None),
    "m3": ("xm3", "abcde", "v(outp)", "v(xdut.xcore.d1)"),
    "m4": ("xm4", "abcdefghij", "v(outn)", "v(xdut.xcore.d2)"),
}
NODES = ["v(rfin)", "v(xdut.xcore.d1)", "v(xdut.xcore.d2)", "v(outp)", "v(outn)", "v(xdut.vcas)"]


def probe(unit, finger, quantity):
    return f"@m.xdut.xcore.{unit}.xf{finger}.msky130_fd_pr__nfet_01v8[{quantity}]"


def fingers(device):
    prefix, units = DEVICES[device][:2]
    return [(f"{prefix}{unit}.xf{finger}", f"{prefix}{unit}", finger)
            for unit in units for finger in range(1, FINGERS + 1)]


def operating_point(folder, name, includes, vectors, cell_wiring=False):
    # Written whole, because a write that names this many vectors repeats the first.
    saved = " ".join(vectors)
    control = [f"save {saved}", "op", f"write {name}.raw"]
    text = enabled_deck(f"dholna headroom: operating point, {name}", includes, control,
                        cell_wiring=cell_wiring)
    failure = run_deck(folder, name, text)
    if failure:
        sys.exit(failure)
    point = find_plot(read_raw(folder / f"{name}.raw"), "Operating Point")
    return {vector: float(np.real(point[vector][0])) for vector in vectors}


def vds_of(nodes, device):
    drain, source = DEVICES[device][2:]
    return nodes[drain] - (nodes[source] if source else 0.0)


def main():
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")

    # Device probes need the schematic's instance names, which the extracted
    # netlists renumber, so VDSAT comes from the schematic (its drain currents
    # are held to the extracted cells' by the schematic_match row). VDS is read
    # both from the node voltages of the simulated cells and from the schematic's
    # own probe, which leaves out the drops on the source and drain resistance,
    # and the lesser headroom is kept.
    probes = [probe(unit, finger, quantity) for device in DEVICES
              for _, unit, finger in fingers(device) for quantity in ("vds", "vdsat")]
    try:
        simulated = operating_point(folder, "simulated", [header, netlist], NODES)
        schematic = operating_point(folder, "schematic", [header, *SCHEMATICS], NODES + probes,
                                    cell_wiring=True)
        headroom = {}
        for device in DEVICES:
            names = fingers(device)
            vdsat = {name: schematic[probe(unit, finger, "vdsat")] for name, unit, finger in names}
            vds = {name: vds_of(simulated, device) for name, _, _ in names}
            own_vds = {name: schematic[probe(unit, finger, "vds")] for name, unit, finger in names}
            from_nodes, where = least_headroom(vds, vdsat)
            own, own_where = least_headroom(own_vds, vdsat)
            report(f"{device}_node_headroom_mv", 1e3 * from_nodes)
            report(f"{device}_schematic_headroom_mv", 1e3 * own)
            headroom[device] = least({"nodes": from_nodes, "schematic": own})[0]
            print(f"{device}: least headroom at {where} (nodes), {own_where} (schematic)",
                  file=sys.stderr)
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"headroom: {error}")

    for device, value in headroom.items():
        report(f"{device}_headroom_mv", 1e3 * value)
    for row, devices in (("input", ("m1", "m2")), ("cascode", ("m3", "m4"))):
        pair = {device: headroom[device] for device in devices}
        report(f"{row}_headroom_mv", 1e3 * least(pair)[0])
    for vector in NODES[1:]:
        name = vector[2:-1].split(".")[-1]
        report(f"{name}_v", simulated[vector])
    differences = {vector: abs(simulated[vector] - schematic[vector]) for vector in NODES}
    report("node_difference_mv", 1e3 * greatest(differences)[0])


if __name__ == "__main__":
    main()
