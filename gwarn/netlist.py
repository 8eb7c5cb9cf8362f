"""Reference netlists, written from a generator's parameters and not from its shapes."""


def reference(cell, ports, devices):
    """devices: (instance, nets, model, parameters) for each device."""
    lines = [f"* {cell}: reference netlist written by gwarn from the generator's parameters",
             f".subckt {cell} {' '.join(ports)}"]
    for instance, nets, model, parameters in devices:
        values = " ".join(f"{key}={value:g}" for key, value in parameters.items())
        lines.append(f"X{instance} {' '.join(nets)} {model} {values}".rstrip())
    lines += [".ends", ""]
    return "\n".join(lines)
