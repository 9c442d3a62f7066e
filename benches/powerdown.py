"""Analog-domain current in power-down with the bias reference left on, and the largest gate voltages (schematic)."""

from . import conversion, spice


def main():
    words = conversion.trim_words()
    plan = conversion.Plan([], ts=words.ts, to=words.to, power_down=[(0, 1)], tail=2e-6, warm_up=False)
    found, gates, nodes = conversion.gate_voltages(plan)
    _, end = plan.starts()
    extra = gates + f".meas tran idda avg i(vdda) from={end - 1e-6:.6e} to={end:.6e}\n"
    _, values = conversion.convert("powerdown", plan, extra=extra, save=nodes)
    spice.figure("idd_na", -values["idda"] * 1e9)
    conversion.print_gate_voltages(found, values)


if __name__ == "__main__":
    main()
