"""xschem batch netlisting and the pin order of a symbol against its SPICE subcircuit."""

import os
import re
import subprocess
from pathlib import Path


class XschemError(ValueError):
    pass


def default_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    path = Path(root, "sky130A/libs.tech/xschem/xschemrc")
    if not path.is_file():
        raise XschemError(f"{path}: missing or not a file")
    return path


# SPICE and symbol reading

def _cards(text):
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise XschemError(f"{path}: missing or not a file")
    for card in _cards(path.read_text(errors="replace")):
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise XschemError(f"{path}: .subckt {name} has no ports")
            return ports
    raise XschemError(f"{path}: no .subckt {name}")


def symbol_pins(path):
    """Pin names of an xschem symbol in file order, which is the order of @pinlist."""
    path = Path(path)
    if not path.is_file():
        raise XschemError(f"{path}: missing or not a file")
    pins = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith("B 5 "):
            continue
        match = re.search(r"\{(?:.*\s)?name=(\S+?)[\s}]", line)
        if match is None:
            raise XschemError(f"{path}:{number}: pin without a name: {line.strip()[:60]!r}")
        pins.append(match[1])
    if not pins:
        raise XschemError(f"{path}: the symbol has no pins")
    return pins


def instance_line(text, instance):
    """Nets and cell of one instance in a SPICE netlist, parameters left out."""
    found = [card.split() for card in _cards(text)
             if card.split() and card.split()[0].lower() == instance.lower()]
    if not found:
        raise XschemError(f"the netlist has no instance {instance}")
    if len(found) > 1:
        raise XschemError(f"the netlist has {len(found)} instances named {instance}")
    words = [word for word in found[0][1:] if "=" not in word]
    if len(words) < 2:
        raise XschemError(f"instance {instance} has no nets and cell: {' '.join(found[0])!r}")
    return words[:-1], words[-1]


def parse_nodemap(text, instance):
    """Pin to net map from the answer of `xschem instance_nodemap`."""
    words = text.split()
    if not words or words[0].lower() != instance.lower():
        raise XschemError(f"no node map for {instance}: {text.strip()[:60]!r}")
    if len(words) % 2 != 1:
        raise XschemError(f"the node map of {instance} has a pin without a net: {text.strip()[:60]!r}")
    return dict(zip(words[1::2], words[2::2]))


# checks

def check_symbol(pins, ports):
    if list(pins) != list(ports):
        raise XschemError(f"symbol pins {' '.join(pins)} differ from the subckt ports {' '.join(ports)}")


def check_instance(nets, cell, connections, ports, name):
    """The nets of an instance line must be the nets on the subckt's ports, in port order."""
    if cell.lower() != name.lower():
        raise XschemError(f"the instance calls {cell}, not {name}")
    missing = [port for port in ports if port not in connections]
    if missing:
        raise XschemError(f"the symbol has no pin for port {' '.join(missing)}")
    expected = [connections[port] for port in ports]
    if len(nets) != len(expected):
        raise XschemError(f"the instance line has {len(nets)} nets, the subckt {len(ports)} ports")
    for position, (net, port, wanted) in enumerate(zip(nets, ports, expected), start=1):
        if net != wanted:
            raise XschemError(
                f"net {position} of the instance line is {net}, but port {port} "
                f"is drawn to {wanted}")


# batch runs

def _run(arguments, folder, program):
    try:
        result = subprocess.run([program, *arguments], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=300)
    except FileNotFoundError:
        raise XschemError(f"{program} is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise XschemError(f"{program} did not finish within 300 s") from None
    return result


def netlist(schematic, folder, rcfile=None, program="xschem"):
    """Netlist a schematic to SPICE in batch and return the netlist's path.

    xschem looks for a symbol given by a bare file name in its working folder, so it
    is run in the schematic's folder.
    """
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    if not schematic.is_file():
        raise XschemError(f"{schematic}: missing or not a file")
    rcfile = Path(rcfile) if rcfile else default_rcfile()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    result = _run(["--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-o", str(folder),
                   schematic.name], schematic.parent, program)
    log = folder / "xschem.log"
    log.write_text(result.stdout)

    # xschem exits 0 after many errors, so its netlist and log are read too.
    if not output.is_file() or not output.stat().st_size:
        raise XschemError(f"xschem wrote no netlist {output} (see {log})")
    if result.returncode:
        raise XschemError(f"xschem exited with {result.returncode}, which flags a netlist "
                          f"error such as an undriven net (see {log})")
    errors = [line for line in result.stdout.splitlines() if re.search(r"error|not found", line, re.I)]
    if errors:
        raise XschemError(f"xschem: {errors[0].strip()[:120]} (see {log})")
    missing = [line for line in output.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"{output}: {missing[0].strip(' *')}")
    return output


def connections(schematic, instance, folder, rcfile=None, program="xschem"):
    """Pin to net map of one instance, as xschem reads the drawing."""
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    rcfile = Path(rcfile) if rcfile else default_rcfile()
    folder.mkdir(parents=True, exist_ok=True)
    answer = folder / f"{instance}.nodemap"
    answer.unlink(missing_ok=True)
    # A Tcl error would skip the exit and leave xschem running, so it is caught and written out.
    command = (f"set file [open {{{answer}}} w]; "
               f"if {{[catch {{xschem instance_nodemap {instance}}} map]}} {{set map \"error: $map\"}}; "
               f"puts $file $map; close $file; exit 0")
    _run(["--rcfile", str(rcfile), "-x", "--command", command, schematic.name],
         schematic.parent, program)
    if not answer.is_file():
        raise XschemError(f"xschem wrote no node map for {instance}")
    return parse_nodemap(answer.read_text(), instance)


def check_schematic(schematic, symbol, spice, name, instance, folder, rcfile=None):
    """Netlist a schematic and check one instance of a symbol against its subckt."""
    ports = subckt_ports(spice, name)
    check_symbol(symbol_pins(symbol), ports)
    output = netlist(schematic, folder, rcfile)
    nets, cell = instance_line(output.read_text(), instance)
    check_instance(nets, cell, connections(schematic, instance, folder, rcfile), ports, name)
    return output
