"""Analog-domain active power over one conversion after trim, with the largest gate voltages (schematic)."""

import os

from . import conversion, spice


def main():
    words = conversion.trim_words()
    # the first conversion takes the photodiode from its start level; the second is measured
    plan = conversion.Plan([conversion.Conversion(None, 128), conversion.Conversion(None, 128)],
                           ts=words.ts, to=words.to, iphoto=0.4e-9, warm_up=False)
    found, gates, nodes = conversion.gate_voltages(plan)
    start = plan.starts()[0][1] + conversion.LATENCY * conversion.PERIOD
    end = plan.run_start(1) + 128 * conversion.PERIOD
    extra = gates + f".meas tran idda avg i(vdda) from={start:.6e} to={end:.6e}\n"
    _, values = conversion.convert("active", plan, extra=extra, save=nodes)
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice.figure("idd_ua", -values["idda"] * 1e6)
    spice.figure("power_mw", -values["idda"] * vdd * 1e3)
    conversion.print_gate_voltages(found, values)


if __name__ == "__main__":
    main()
