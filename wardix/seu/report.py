"""The critical-charge tables and chart of make report."""

from pathlib import Path

from wardix.seu import cells as known, table

KINDS = (("hold", "hold"), ("edge", "before the closing edge"))


def charge_text(found, ceiling):
    if found is None:
        return f"none up to {ceiling:g}"
    return f"{found[1]:.3g}"


def condition_text(found, cell):
    if found is None:
        return ""
    condition, _ = found
    return condition.label(cell)


def cell_table(cell, results, corners):
    """One list-table of a cell: the least critical charge of each net, in hold and before the closing edge."""
    lines = [f".. list-table:: {cell.name}, least critical charge (fC) and the condition that gives it",
             "   :header-rows: 1", "", "   * - Net"]
    for corner in corners:
        for _, words in KINDS:
            lines += [f"     - {corner}, {words}", f"     - {corner}, condition"]
    nets = results[corners[0]][0].nets
    for net in nets:
        lines.append(f"   * - {net}")
        for corner in corners:
            result, ceiling = results[corner]
            for kind, _ in KINDS:
                found = table.least_by_net(result, kind).get(net)
                lines += [f"     - {charge_text(found, ceiling)}", f"     - {condition_text(found, cell)}".rstrip()]
    return "\n".join(lines) + "\n"


def write(path, chart, results, rise, fall):
    """results: {(cell, corner): (Result, ceiling)}."""
    cells = list(dict.fromkeys(name for name, _ in results))
    corners = list(dict.fromkeys(corner for _, corner in results))
    lines = [f".. Written by python -m wardix.seu report (make report): a {rise:g} ps rise, {fall:g} ps fall strike",
             "   on every net of each extracted netlist. Do not edit.", ""]
    for name in cells:
        cell = known.CELLS[name]
        lines.append(cell_table(cell, {corner: results[(name, corner)] for corner in corners}, corners))
    Path(path).write_text("\n".join(lines))
    draw(chart, results, cells, corners, rise, fall)


def draw(path, results, cells, corners, rise, fall):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(cells), 1, figsize=(9, 2.6 * len(cells)), squeeze=False)
    width = 0.8 / len(corners)
    for row, name in enumerate(cells):
        axis = axes[row][0]
        nets = results[(name, corners[0])][0].nets
        for column, corner in enumerate(corners):
            result, ceiling = results[(name, corner)]
            least = table.least_by_net(result, "hold")
            heights, hatches = [], []
            for net in nets:
                found = least.get(net)
                heights.append(ceiling if found is None else found[1])
                hatches.append("//" if found is None else "")
            positions = [index + (column - (len(corners) - 1) / 2) * width for index in range(len(nets))]
            bars = axis.bar(positions, heights, width, label=corner, color=f"C{column}")
            for bar, hatch in zip(bars, hatches):
                if hatch:
                    bar.set_hatch(hatch)
                    bar.set_alpha(0.35)
        axis.set_yscale("log")
        axis.set_ylim(0.1, 2 * max(ceiling for _, ceiling in (results[(name, c)] for c in corners)))
        axis.set_xticks(range(len(nets)), nets, rotation=60, fontsize=7)
        axis.set_ylabel("fC")
        axis.set_title(f"{name}, hold strikes", fontsize=9)
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Least critical charge of each net, {rise:g} ps rise, {fall:g} ps fall "
                    f"(hatched: no upset up to the ceiling)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
