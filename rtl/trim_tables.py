# ----------------------------------------------------------------------
# trim_tables.py   Trim tables of hebline_digital from the divider
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import divider  # noqa: E402

LSB = 2**16


def ratio_items(ratios):
    """Nominal target of each code against code 16, LSB 2^-16."""
    return {code: round(LSB * ratio) for code, ratio in enumerate(ratios)}


def scale(ratios, down, code):
    """T_old/T_new of the step that arrives at code, moving down or up."""
    old = code + 1 if down else code - 1
    return ratios[old] / ratios[code]


def step_items(ratios, power):
    """|(T_old/T_new)^power - 1| at LSB 2^-16 for every possible step, keyed {move_down, code}."""
    items = {}
    for down in (0, 1):
        for code in range(divider.CODES):
            if (down and code == divider.CODES - 1) or (not down and code == 0):
                continue
            items[32 * down + code] = round(LSB * abs(scale(ratios, down, code) ** power - 1))
    return items


def columns(cells, indent=12, width=35):
    """Case items two to a line, as the RTL lays them out."""
    lines = []
    for index in range(0, len(cells), 2):
        pair = cells[index:index + 2]
        lines.append(" " * indent + "".join(cell.ljust(width) for cell in pair[:-1]) + pair[-1])
    return "\n".join(lines)


def label(select_bits, key):
    return f"{select_bits}'d{key}:" if select_bits == 5 else f"{select_bits}'h{key:02X}:"


def step_table(name, items):
    cells = [f"{label(6, key).ljust(9)}{name} = 16'd{value};" for key, value in items.items()]
    cells.append(f"{'default:'.ljust(9)}{name} = 16'd0;")
    return columns(cells)


def rtl_text(ratios):
    ratio_cells = [f"{label(5, code).ljust(9)}target_ratio = {value};" for code, value in ratio_items(ratios).items()]
    return "\n\n".join([
        "// target_ratio\n" + columns(ratio_cells),
        "// step_q1\n" + step_table("step_q1", step_items(ratios, 1)),
        "// step_q3\n" + step_table("step_q3", step_items(ratios, 3)),
    ])


def model_text(ratios):
    cells = [f"{f'{code}:'.ljust(5)}nominal_ratio = {ratio:.6f};" for code, ratio in enumerate(ratios)]
    return "// nominal_ratio\n" + columns(cells)


# The case items for rtl/hebline_digital.sv and model/hebline_stage.sv, to
# paste in after a change to the divider; tests/test_trim_tables.py holds
# both files to them.
def main():
    ratios = divider.ratios()
    print(rtl_text(ratios))
    print()
    print(model_text(ratios))


if __name__ == "__main__":
    main()
