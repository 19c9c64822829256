"""Functional Verilog of a cell, from the function in its cell.toml."""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class VerilogError(ValueError):
    pass


def expression(text, inputs):
    """The cell's function as a Verilog expression; only its own inputs may appear."""
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read {text[position:]!r} in {text!r}")
        name, operator = match.groups()
        if name:
            if name not in inputs:
                raise VerilogError(f"{name} in {text!r} is not an input")
            out.append(name)
        else:
            out.append("~" if operator == "!" else operator)
        position = match.end()
    return " ".join(out).replace("( ", "(").replace(" )", ")").replace("~ ", "~")


def module(cell):
    outputs = list(cell.functions)
    lines = [f"// {cell.name}: written by fastcarrysizer.verilog from cells/{cell.name}/cell.toml",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(outputs + list(cell.inputs))});",
             f"  output {', '.join(outputs)};",
             f"  input {', '.join(cell.inputs)};",
             ""]
    for output, function in cell.functions.items():
        lines.append(f"  assign {output} = {expression(function, cell.inputs)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
