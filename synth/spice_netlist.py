import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                ports[fields[1]] = fields[2:]
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))


def net_names(module):
    # port bits first, then named wires, then generated names
    names = {}
    for port_name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"error: port {port_name} bit {index} is the constant {bit}")
            if bit in names:
                sys.exit(f"error: port bit {port_name}[{index}] shares a net with {names[bit]}")
            names[bit] = spice_name(port_name) + (str(index) if len(bits) > 1 else "")
    for net_name, net in sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = spice_name(net_name) if not net["hide_name"] else f"n{bit}"
                names[bit] = base + (f"_{index}" if len(bits) > 1 and not net["hide_name"] else "")
    if len(set(names.values())) != len(names):
        sys.exit("error: two nets map to one SPICE name")
    return names


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: spice_netlist.py NETLIST.json KIT.spice TOP OUT.spice")
    json_path, kit_path, top, out_path = sys.argv[1:]

    with open(json_path) as netlist:
        modules = json.load(netlist)["modules"]
    module = modules[top]
    ports = kit_ports(kit_path)
    names = net_names(module)

    lines = []
    pins = ["VDD", "VSS"] + [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    lines.append(f".subckt {top} " + " ".join(pins))

    def natural(item):
        return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", item[0])]

    for cell_name, cell in sorted(module["cells"].items(), key=natural):
        if cell["type"] not in ports:
            sys.exit(f"error: cell {cell_name} of type {cell['type']} is not in {kit_path}")
        nodes = []
        for pin in ports[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            library_ports = modules.get(cell["type"], {}).get("ports", {})
            if not bits and library_ports.get(pin, {}).get("direction") == "output":
                nodes.append(f"{spice_name(cell_name)}_{pin.lower()}_open")
                continue
            if not bits:
                sys.exit(f"error: pin {pin} of {cell_name} ({cell['type']}) is not connected")
            if len(bits) != 1 or isinstance(bits[0], str):
                sys.exit(f"error: pin {pin} of {cell_name} is driven by {bits}, not one net")
            nodes.append(names[bits[0]])
        extra = set(cell["connections"]) - set(ports[cell["type"]])
        if extra:
            sys.exit(f"error: {cell_name} has pins {sorted(extra)} that {cell['type']} lacks")
        lines.append(f"x{spice_name(cell_name)} " + " ".join(nodes) + f" {cell['type']}")

    lines.append(f".ends {top}")
    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
