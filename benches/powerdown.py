"""Analog-domain current in power-down with the bias reference left on, and the largest device voltages (schematic)."""

from . import conversion, spice


def main():
    words, trimmed = conversion.trim_words()
    plan = conversion.Plan([], ts=words.ts, to=words.to, power_down=[(0, 1)], tail=2e-6)
    found, pairs, measures, nodes = conversion.voltage_measures(plan)
    _, end = plan.starts()
    extra = measures + f".meas tran idda avg i(vdda) from={end - 1e-6:.6e} to={end:.6e}\n"
    _, values = conversion.convert("powerdown", plan, extra=extra, save=nodes, trimmed=trimmed)
    spice.figure("idd_na", -values["idda"] * 1e9)
    conversion.print_voltages(found, pairs, values)


if __name__ == "__main__":
    main()
