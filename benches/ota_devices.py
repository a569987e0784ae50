"""OTA devices of an integrator netlist, schematic or extracted."""

# Rails never mark a device as the OTA's
RAILS = {"0", "vdda", "vssa", "vddd", "vssd"}

# Noisy terminals of each kit device: drain, gate and source of a MOSFET, both ends of a resistor
RESISTORS = {"rppd", "rhigh", "rsil"}
TERMINALS = {"sg13_hv_nmos": 3, "sg13_hv_pmos": 3, "sg13_lv_nmos": 3, "sg13_lv_pmos": 3} | dict.fromkeys(RESISTORS, 2)


def _lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            found[current][1].append(words)
    return found


def devices(text, top):
    """Kit devices under subcircuit top: [(path, model, length, noisy terminal nets)].

    Paths join instance names with dots, as ngspice names them. Nets inside a lower subcircuit carry
    its instance name and a slash (xota/fold1), as the extracted netlist's x1_n names do with an
    underscore.
    """
    library = subcircuits(text)
    if top not in library:
        raise ValueError(f"the netlist has no .subckt {top}")
    found = []

    def walk(name, nets, path, prefix, depth):
        if depth > 20:
            raise ValueError(f"the subcircuit {name} nests too deeply")
        ports, elements = library[name]
        local = dict(zip(ports, nets))
        for words in elements:
            if words[0][0] != "x":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nodes = plain[-1], [local.get(node, prefix + node) for node in plain[:-1]]
            if model in library:
                walk(model, nodes, path + words[0] + ".", prefix + words[0] + "/", depth + 1)
            elif model in TERMINALS:
                found.append((path + words[0], model, values.get("l", ""), nodes[:TERMINALS[model]]))

    walk(top, library[top][0], "", "", 0)
    return found


def is_ota_net(net, instance="xota", ports=("ibias", "xt")):
    """Whether a net belongs to the OTA alone: its inner nets and its bias and inverting inputs."""
    return net not in RAILS and (net in ports or net.startswith((instance + "/", instance + "_")))


def _owned(found, ports):
    """Devices that touch an OTA net. A resistor drawn as a bent chain carries its inner nets along,
    so the nets that only such segments reach count as the OTA's too."""
    nets = {net for _, _, _, terminals in found for net in terminals if is_ota_net(net)}
    while True:
        more = {net for _, model, _, terminals in found if model in RESISTORS and nets & set(terminals)
                for net in terminals if net not in RAILS and net not in ports}
        if more <= nets:
            break
        nets |= more
    return [device for device in found if nets & set(device[3])]


def merged_count(chosen):
    """How many devices remain once parallel fingers (same model, length and terminals) are merged
    and each series chain of resistor segments is taken as one resistor."""
    transistors = {(model, length, nets[1], frozenset((nets[0], nets[-1])))
                   for _, model, length, nets in chosen if model not in RESISTORS}
    chains = []
    for _, model, _, nets in chosen:
        if model in RESISTORS:
            joined = [chain for chain in chains if chain & set(nets)]
            chains = [chain for chain in chains if chain not in joined] + [set(nets).union(*joined)]
    return len(transistors) + len(chains)


def check_ota(text, top="integrator", reference="ota", reference_text=None):
    """The OTA's device paths below top, after checking that they merge to as many devices as the OTA
    has. The OTA's own netlist is read from reference_text, or from text where that is not given."""
    library = subcircuits(text)
    ports = set(library[top][0]) if top in library else set()
    chosen = _owned(devices(text, top), ports)
    expected = merged_count(devices(text if reference_text is None else reference_text, reference))
    if merged_count(chosen) != expected:
        raise ValueError(f"found {merged_count(chosen)} OTA devices below {top}, where {reference} has {expected}")
    return [path for path, _, _, _ in chosen]
