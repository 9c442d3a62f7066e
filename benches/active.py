"""Analog-domain active power over one conversion after trim, with the largest device voltages (schematic)."""

from . import conversion, spice


def main():
    words, trimmed = conversion.trim_words()
    # the first conversion takes the photodiode from its start level; the second is measured
    plan = conversion.Plan([conversion.Conversion(None, 128), conversion.Conversion(None, 128)],
                           ts=words.ts, to=words.to, iphoto=0.4e-9)
    found, pairs, measures, nodes = conversion.voltage_measures(plan)
    start = plan.starts()[0][1] + conversion.LATENCY * conversion.PERIOD
    end = plan.run_start(1) + 128 * conversion.PERIOD
    extra = measures + f".meas tran idda avg i(vdda) from={start:.6e} to={end:.6e}\n"
    _, values = conversion.convert("active", plan, extra=extra, save=nodes, trimmed=trimmed)
    vdd, _ = conversion.corner_supplies()
    spice.figure("idd_ua", -values["idda"] * 1e6)
    spice.figure("power_mw", -values["idda"] * vdd * 1e3)
    conversion.print_voltages(found, pairs, values)


if __name__ == "__main__":
    main()
