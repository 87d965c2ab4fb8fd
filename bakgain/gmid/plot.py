from pathlib import Path

from bakgain.gmid import LENGTHS, load

# The figures are drawn at the drain voltage of the IHP SG13G2 notes' table, so the two can be read together.
FIGURE_VDS = 0.6


def figure(device, folder, corner="tt"):
    """gm/ID against ID/W, and gm/gds and fT against gm/ID, one line for each L on the branch the loader reads."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = load(device, corner, folder)
    fig, (density, gain, speed) = pyplot.subplots(1, 3, figsize=(15, 4.5), constrained_layout=True)
    for length in LENGTHS:
        branch = table.branch(length, FIGURE_VDS)
        label = f"L = {length * 1e6:g} um"
        density.semilogx(branch["id_w"], branch["gm_id"], label=label)
        gain.plot(branch["gm_id"], branch["gm_gds"], label=label)
        speed.semilogy(branch["gm_id"], branch["ft"] / 1e9, label=label)

    density.set(xlabel="ID/W (A/m)", ylabel="gm/ID (1/V)")
    gain.set(xlabel="gm/ID (1/V)", ylabel="gm/gds", yscale="log")
    speed.set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)")
    for axes in (density, gain, speed):
        axes.grid(True, which="both", alpha=0.3)
    gain.set_xlim(0, 32)
    speed.set_xlim(0, 32)
    density.legend()
    fig.suptitle(f"{device}, {corner}, |VDS| = {FIGURE_VDS:g} V, VSB = 0")
    target = Path(folder) / f"{device}.png"
    fig.savefig(target, dpi=100)
    pyplot.close(fig)
    return target
