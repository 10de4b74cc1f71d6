# ---------------------------------------------------------------------------
# report.py: I-V and V-t report with plots
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy

from . import cells, flow, ibis, iv, vt, zfit

TITLES = {"pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]", "power_clamp": "[POWER Clamp]"}


def _plots(build, cell, configuration, corners, folder, model):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stem = f"{configuration.name}"
    folder.mkdir(parents=True, exist_ok=True)
    iv_png, vt_png = folder / f"{stem}_iv.png", folder / f"{stem}_vt.png"

    # I-V tables near the rails: every sample as a line, the written rows as dots
    names = [name for name in TITLES if model[name] is not None]
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5))
    for axis in axes.flat[len(names):]:
        axis.set_visible(False)
    for axis, name in zip(axes.flat, names):
        for corner in corners:
            voltage, tables = flow.read_iv(flow.tables_folder(build, corner.name, cell) / f"{stem}.iv.csv")
            keep = (voltage >= -1.0) & (voltage <= corner.vddio + 1.0)
            line, = axis.plot(voltage[keep], tables[name][keep] * 1e3, linewidth=1, label=f"{corner.name} ({corner.column})")
            rows, written = model[name][0], model[name][1][corner.column]
            shown = (rows >= -1.0) & (rows <= corner.vddio + 1.0)
            axis.plot(rows[shown], written[shown] * 1e3, linestyle="none", marker=".", color=line.get_color())
        axis.set_title(TITLES[name])
        axis.set_xlabel("table voltage (V)")
        axis.set_ylabel("current into pad (mA)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"{configuration.name}: I-V samples (lines) and written rows (dots), -1 V to VDDIO + 1 V")
    figure.tight_layout()
    figure.savefig(iv_png, dpi=80)
    plt.close(figure)
    if not configuration.mode.output:
        return iv_png, None

    # V-t into each fixture the mode can move
    fixtures = vt.fixtures(configuration.mode)
    figure, axes = plt.subplots(2, max(2, len(fixtures) // 2), figsize=(12, 6.5))
    waves = {corner: flow.read_waveforms(flow.tables_folder(build, corner.name, cell) / f"{stem}.waveforms.csv")
             for corner in corners}
    for axis in axes.flat[len(fixtures):]:
        axis.set_visible(False)
    for axis, fixture in zip(axes.flat, fixtures):
        for corner in corners:
            time, wave = waves[corner][fixture]
            axis.plot(time * 1e9, wave, label=corner.name)
        load = "50 ohm" if fixture.load == "50ohm" else "1 kohm, 10 pF"
        axis.set_title(f"{load} to {fixture.terminal.upper()}, OUT {fixture.edge}", fontsize=9)
        axis.set_xlabel("time from OUT edge (ns)")
        axis.set_ylabel("PAD (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"{configuration.name}: V-t waveforms")
    figure.tight_layout()
    figure.savefig(vt_png, dpi=80)
    plt.close(figure)
    return iv_png, vt_png


def _rows_section(build, cell, configuration, corners, model):
    placed = flow.read_json(flow.rows_path(build, configuration), "I-V row placement")
    counts = ", ".join(f"{placed['samples'][corner.column]} at {corner.name}" for corner in corners)
    lines = ["", f"Each I-V table is reduced from its samples ({counts}) to the rows below, so that the current "
             f"formed from the written tables is within {iv.PLACEMENT_PCT:g} % of every sample, over 1 mA where the "
             "current is smaller. The coarse samples are judged against the line through their two neighbours.", "",
             "| Table | Rows |", "|---|---|"]
    lines += [f"| {TITLES[name]} | {len(model[name][0])} |" for name in TITLES if model[name] is not None]
    lines += ["", "The clamp tables step to zero at VDDIO / 2, where the rows may be 50 mV apart, so the disabled "
              "current there is given too.", "",
              "| Corner | Column | Formed current against the samples, worst (%) | Coarse sample against its neighbours' line, worst (%) | Disabled current at VDDIO / 2 (nA) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        found = flow.read_sweeps(flow.tables_folder(build, corner.name, cell) / f"{configuration.name}.sweeps.csv")
        pad, current = found["disabled"]
        middle = float(current[numpy.argmin(abs(pad - corner.vddio / 2))])
        lines.append(f"| {corner.name} | {corner.column} | {placed['formed_err_pct'][corner.column]:.3f} | "
                     f"{iv.coarse_spacing_error_pct(found):.3f} | {middle * 1e9:.2f} |")
    return lines


SHAPE_SPAN = (-1.2, -0.2)
# steps within ngspice's default reltol of the current, or within 1 uA, are taken as flat, so
# that solver noise on a flat stretch makes no turning point
SHAPE_DEAD_BAND = 1e-6
SHAPE_RELATIVE = 1e-3


def turning_points(voltage, current, span=SHAPE_SPAN):
    """Table voltages in span where the sampled table turns back, and its current there."""
    keep = (voltage >= span[0] - 1e-9) & (voltage <= span[1] + 1e-9)
    voltage, current = voltage[keep], current[keep]
    steps = numpy.diff(current)
    band = numpy.maximum(SHAPE_DEAD_BAND, SHAPE_RELATIVE * abs(current[1:]))
    moving = numpy.nonzero(abs(steps) > band)[0]
    found = []
    for before, after in zip(moving[:-1], moving[1:]):
        if numpy.sign(steps[before]) != numpy.sign(steps[after]):
            # the extreme sample between the two moving steps
            stretch = current[before + 1:after + 1]
            index = before + 1 + int(numpy.argmax(stretch) if steps[before] > 0 else numpy.argmin(stretch))
            found.append((float(voltage[index]), float(current[index])))
    return found


def _shape_section(build, cell, configuration, corners):
    lines = ["", f"The driver tables are not monotonic near -0.7 V. The following table gives the sampled table voltages "
             f"between {SHAPE_SPAN[0]:g} V and {SHAPE_SPAN[1]:g} V at which each table turns back, with its current there.", "",
             "| Corner | [Pulldown] turns at V (mA) | [Pullup] turns at V (mA) |", "|---|---|---|"]
    for corner in corners:
        voltage, tables = flow.read_iv(flow.tables_folder(build, corner.name, cell) / f"{configuration.name}.iv.csv")
        cells = [", ".join(f"{volts:.2f} ({amps * 1e3:.2f})" for volts, amps in turning_points(voltage, tables[name])) or "none"
                 for name in ("pulldown", "pullup")]
        lines.append(f"| {corner.name} | {cells[0]} | {cells[1]} |")
    lines += ["", "The shape belongs to the pad and not to the subtraction of the disabled sweep. DC operating points of "
              "the pad at tt give the same [Pulldown] as the sweep's samples, and below VSSIO the drain-body junction of a "
              "strong pull-down unit carries less current with the driver enabled than disabled, because its channel "
              "current flows through the same drain resistance of the device model and lowers the junction's forward "
              "bias (study pulldown_shape in review_runs.md). Between the two turning points the junction part of "
              "I_low - I_off grows faster than the channel part. [Pullup] turns where its table voltage puts PAD above "
              "VDDIO and the pull-up units' junctions conduct, which the study does not simulate. The tables keep the "
              "shape, because a simulator given a monotonic table would form the wrong pad current there."]
    return lines


def _models_section(build, cell, configurations, corners, models):
    lines = ["", "## 2. Models", "", "Each configuration below is one [Model] of the IBIS file under its [Model Selector]. "
             "dV/dt is the [Ramp] figure (20 % to 80 % swing over its time, R_load = 50 ohm) as typ / min / max, and the "
             "waveform levels are the worst distance of a waveform table's first or last value from the level its "
             "fixture gives on the I-V tables, in percent of the swing.", "",
             "| Model | Model_type | dV/dt_r (V/ns) | dV/dt_f (V/ns) | C_comp typ (pF) | Rows | Formed current, worst (%) | Waveforms | Waveform levels, worst (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for configuration in configurations:
        model = models[configuration.name]
        placed = flow.read_json(flow.rows_path(build, configuration), "I-V row placement")
        ramp = model["ramp"]
        rates = ["", ""]
        if ramp is not None:
            rates = [" / ".join(f"{ramp['dv_' + edge][column] / ramp['dt_' + edge][column] * 1e-9:.3g}" for column in ibis.COLUMNS)
                     for edge in ("rise", "fall")]
        rows = ", ".join(f"{TITLES[name]} {count}" for name, count in placed["rows"].items())
        levels = placed["waveform_level_err_pct"]
        worst = f"{max(levels.values()):.3f}" if levels else ""
        lines.append(f"| {configuration.name} | {configuration.mode.model_type} | {rates[0]} | {rates[1]} | "
                     f"{model['c_comp']['typ'] * 1e12:.4f} | {rows} | {max(placed['formed_err_pct'].values()):.3f} | "
                     f"{len(model['waveforms'])} | {worst} |")
    return lines


def _thresholds_section(build, cell, configurations, corners):
    lines = ["", "## 3. Input thresholds", "", "Vinl and Vinh are the PAD voltages at which IN falls and rises through "
             "VCCHIB / 2 while PAD ramps down and up with the driver off. They are switching points of this netlist.", "",
             "| Corner | VTRIP_SEL | Vinl (V) | Vinh (V) |", "|---|---|---|---|"]
    for vtrip in sorted({configuration.vtrip for configuration in configurations}):
        for corner in corners:
            vinl, vinh = flow.read_vin(build, corner, cell, vtrip)
            lines.append(f"| {corner.name} | {vtrip} | {vinl:.3f} | {vinh:.3f} |")
    return lines


def _element_text(element):
    if element[0] == "open":
        return "none"
    text = f"R {element[1]:.4g} ohm"
    if element[0] == "L":
        text += f" in parallel with L {element[2] * 1e9:.4g} nH"
    elif element[0] == "C":
        text += f" in parallel with C {element[2] * 1e12:.4g} pF"
    return text


def _zfit_found(path):
    operating, frequency, i_diff, i_comm = flow.read_zfit_sweep(path)
    # the fit is formed again from the written sweep, so the plot shows what the tables hold
    return zfit.fit_sweep(frequency, -(i_diff + i_comm), i_diff, operating)


def _impedance_section(build, cell, configurations, corners, folder, scope):
    plots = Path(build) / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    lines = ["", "## 5. Impedance by the true-differential method", "",
             "V_AC drives pad P and V_DC holds pad N (decks/ac_pair.sp). I_Diff = i(V_DC) gives the series element and "
             "I_Comm = -i(V_AC) - i(V_DC) the common-mode element, each an effective parallel pair at the operating "
             "frequency, with L or C by the sign of Im(I_Diff) and a resistor alone where |Im(I_Diff)| is below "
             f"{zfit.REACTANCE_FLOOR:g} of |Re(I_Diff)|. Each fit is swept from a tenth to ten times its operating "
             "frequency in the plots.", "",
             f"### Synthetic networks at {zfit.SYNTHETIC_FREQUENCY / 1e9:g} GHz", "",
             "| Network | Series built | Series recovered | Common-mode built | Common-mode recovered | Worst error (%) | Sign rule |",
             "|---|---|---|---|---|---|---|"]
    shown = []
    for network in zfit.NETWORKS:
        stem = flow.zfit_folder(build) / network.name
        record = flow.read_json(stem.with_suffix(".zfit.json"), f"fit of the synthetic network {network.name}")
        series = zfit.element_from_record(record["series"], network.name)
        common = zfit.element_from_record(record["common"], network.name)
        built = "none" if network.series is None else _element_text((network.series[1], network.series[0], network.series[2]))
        worst = max(record["err_pct"].values())
        lines.append(f"| {network.name} | {built} | {_element_text(series)} | {_element_text(('C', *network.common))} | "
                     f"{_element_text(common)} | {worst:.2e} | {'held' if record['sign_rule_ok'] else 'broken'} |")
        png = (folder if scope == "sample" else plots) / f"zfit_{network.name}.png"
        zfit.plot(_zfit_found(stem.with_suffix(".zfit.csv")), png, f"synthetic network {network.name}")
        shown.append(png)
    lines += ["", f"### Two pads in hi-Z across {zfit.TERMINATION:g} ohm", "",
              "The disabled pad's receiver holds IN low or IN high at the bias, because Vinl and Vinh lie on either "
              "side of VDDIO / 2, and Z_comm is measured in each state that the corner's thresholds leave there. Each "
              "run sets its state with node sets from a transient that reaches the bias from that state's side, and "
              "confirms IN and IN_H from an operating point solved with the same node sets. The IBIS C_comp is the "
              "mean of the states' C, and the spread is their difference over that mean. Where one state exists, it "
              "is measured once and stands for both.", "",
              "The pseudo-differential columns are the errors of two single-ended models, each the pad's admittance "
              "Y_se = 1 / Z_series + 1 / Z_comm with its partner held at its bias and nothing between the pads, "
              "against the true-differential model: 2 / Y_se against Z_series across 2 Z_comm (differential), and "
              "1 / (2 Y_se) against Z_comm / 2 (common mode). The pair bench of signoff compares both with direct "
              "runs of the pair, and Z_comm with a run of the single pad, in each state at every corner.", "",
              "| Model | Corner | f (MHz) | Z_series | Z_series against 100 ohm (%) | Z_comm, IN low | Z_comm, IN high | "
              "Spread of C (%) | C_comp (pF) | Pseudo-differential, differential (%) | Pseudo-differential, common mode (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for configuration in configurations:
        for corner in corners:
            stem = flow.tables_folder(build, corner.name, cell) / configuration.name
            record = flow.read_c_comp(stem.with_suffix(".zfit.json"))
            series = zfit.element_from_record(record["series"], configuration.name)
            common = ("C", record["r_comm"], record["c_comp"])
            frequency = record["frequency"]
            against = "" if series[0] == "open" else f"{zfit.error_pct(zfit.impedance(series, frequency), zfit.TERMINATION):.2e}"
            y_single = zfit.single_ended_admittance(series, common, frequency)
            pseudo_diff = zfit.error_pct(zfit.pseudo_differential(y_single), zfit.true_differential(series, common, frequency))
            pseudo_comm = zfit.error_pct(zfit.pseudo_common(y_single), zfit.true_common(common, frequency))
            states = record["states"]
            measured = record["measured_states"]
            shown_states = []
            for state in zfit.STATES:
                text = _element_text(("C", states[state]["r"], states[state]["c"]))
                shown_states.append(text if state in measured else f"{text} (IN {measured[0]} stands for it)")
            spread = abs(states["low"]["c"] - states["high"]["c"]) / record["c_comp"] * 100
            lines.append(f"| {configuration.name} | {corner.name} | {frequency / 1e6:g} | {_element_text(series)} | {against} | "
                         f"{shown_states[0]} | {shown_states[1]} | {spread:.2f} | {record['c_comp'] * 1e12:.4f} | "
                         f"{pseudo_diff:.2f} | {pseudo_comm:.2f} |")
            png = plots / f"zfit_{configuration.name}_{corner.name}.png"
            if configuration == configurations[0] and corner.name == "tt":
                png = (folder if scope == "sample" else plots) / png.name
                shown.append(png)
            zfit.plot(_zfit_found(stem.with_suffix(".zfit.csv")), png, f"{configuration.name} pair at {corner.name}")
    where = "" if scope == "sample" else "../build/plots/"
    lines += [""] + [f"![{png.stem}]({where}{png.name})" for png in shown]
    return lines


def write(build, cell, configurations, corners, run_name, folder, scope="sample"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("gpiov2_iv.md" if scope == "sample" else f"gpiov2_iv_{scope}.md")
    plots = Path(build) / "plots"
    models = ibis.read(flow.ibis_path(build, cell))
    lines = ["# gpiov2 I-V and V-t characterisation", "",
             f"Generated by 'abrix report' (abrix/report.py) from the run {run_name}, scope {scope}. "
             f"The IBIS file is build/ibis/{flow.ibis_path(build, cell).name} and the plots of every model are in "
             "build/plots/, none of which is committed.", "",
             "## 1. Corners", "", "The corners below fill the IBIS columns.", "",
             "| Corner | IBIS column | VCCD (V) | VDDIO (V) | Temperature (C) | Note |", "|---|---|---|---|---|---|"]
    for corner in corners:
        note = "extrapolated: outside -40 C to 125 C" if corner.extrapolated else ""
        lines.append(f"| {corner.name} | {corner.column} | {corner.vccd:.2f} | {corner.vddio:.2f} | {corner.temp:g} | {note} |")
    lines += _models_section(build, cell, configurations, corners, models)
    lines += _thresholds_section(build, cell, configurations, corners)
    for configuration in configurations:
        _plots(build, cell, configuration, corners, plots, models[configuration.name])

    # the first configuration in full; the sample's plots go beside the report
    configuration = cells.FIRST if cells.FIRST in configurations else configurations[0]
    model = models[configuration.name]
    ramp = model["ramp"]
    iv_png, vt_png = _plots(build, cell, configuration, corners, folder if scope == "sample" else plots, model)
    lines += ["", f"## 4. {configuration.name} (DM = {configuration.dm}, SLOW = {configuration.slow})", "",
              "The [Ramp] figures are the 20 % to 80 % swing and its time into R_load = 50 ohm.", "",
              "| Column | dV_r (V) | dt_r (ps) | dV/dt_r (V/ns) | dV_f (V) | dt_f (ps) | dV/dt_f (V/ns) | C_comp (pF) |",
              "|---|---|---|---|---|---|---|---|"]
    for column in ibis.COLUMNS:
        dv_r, dt_r, dv_f, dt_f = (ramp[key][column] for key in ("dv_rise", "dt_rise", "dv_fall", "dt_fall"))
        lines.append(f"| {column} | {dv_r:.4f} | {dt_r * 1e12:.1f} | {dv_r / dt_r * 1e-9:.3f} | {dv_f:.4f} | "
                     f"{dt_f * 1e12:.1f} | {dv_f / dt_f * 1e-9:.3f} | {model['c_comp'][column] * 1e12:.4f} |")
    lines += _rows_section(build, cell, configuration, corners, model)
    lines += _shape_section(build, cell, configuration, corners)
    where = "" if scope == "sample" else "../build/plots/"
    lines += ["", f"![I-V tables]({where}{iv_png.name})", "", f"![V-t waveforms]({where}{vt_png.name})"]
    lines += _impedance_section(build, cell, configurations, corners, folder, scope)
    checks = "gpiov2_checks.md" if scope == "sample" else f"gpiov2_checks_{scope}.md"
    lines += ["", f"The figures checked by hand and by second runs are in {checks}."]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# three-state arcs
# ---------------------------------------------------------------------------

def _arc_costs(build, stage="arcs"):
    """(runs, time points, core seconds) of a late stage by kind, from job_costs.STAGE.csv."""
    import csv

    path = Path(build) / f"job_costs.{stage}.csv"
    found = {}
    if not path.exists():
        return found
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            runs, points, seconds = found.get(row["kind"], (0, 0, 0.0))
            found[row["kind"]] = (runs + 1, points + int(row["points"]), seconds + float(row["core_seconds"]))
    return found


def _arc_plot(record, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(record["arcs"])
    figure, axes = plt.subplots(2, len(names), figsize=(3.2 * len(names), 5.5), squeeze=False)
    for column, name in enumerate(names):
        table = record["arcs"][name]
        for row, key in enumerate(("delay", "transition")):
            axis = axes[row][column]
            for slew, values in zip(table["slews"], table[key]):
                axis.plot(table["loads"], numpy.array(values) * 1e9, marker=".", label=f"slew {slew:g} ns")
            axis.set_title(f"{name} {key}", fontsize=9)
            axis.set_xlabel("total load (pF)")
            axis.set_ylabel(f"{key} (ns)")
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=6)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def _input_pin_section(build, cell, corners):
    """Section 6 of the arcs report: every input's capacitance at each corner beside the kit's,
    and the RC check."""
    from . import liberty, pincap

    femto = 1e-15
    lines = ["", "## 6. Input pin capacitance", "", pincap.method(), "",
             "The following table gives each input's rise and fall capacitance, what the library writes, and the kit "
             "library's figures for the same pin and corner. The difference is that of the written capacitance from "
             "the kit's. Like PAD's, the kit's figures may include wiring that the schematic netlist does not hold.", "",
             "| Corner | Pin | Rise (fF) | Fall (fF) | Written (fF) | Kit rise (fF) | Kit fall (fF) | Kit (fF) | "
             "Difference (%) |", "|---|---|---|---|---|---|---|---|---|"]
    checks = []
    for corner in corners:
        kit_path = flow.kit.liberty(cell, corner.name)
        try:
            found = flow.read_pin_capacitance(build, cell, corner)
            checks.append(flow.read_json(flow.pincap_stem(build, cell, corner).with_suffix(".pincap.json"),
                                         "input pin capacitances").get("check"))
        except flow.FlowError as error:
            lines.append(f"| {corner.name} | every | no figures: {error} | | | | | | |")
            continue
        for pin, (rise, fall) in found.items():
            attributes = pincap.written(rise, fall)
            written = f"{attributes['capacitance'] / femto:.3f}" + (" (rise and fall apart)" if len(attributes) > 1 else "")
            kit_rise, kit_fall, kit_c = liberty.kit_pin_capacitance(kit_path, cell, pin)
            lines.append(f"| {corner.name} | {pin} | {rise / femto:.3f} | {fall / femto:.3f} | {written} | "
                         f"{kit_rise / femto:.3f} | {kit_fall / femto:.3f} | {kit_c / femto:.3f} | "
                         f"{(attributes['capacitance'] - kit_c) / kit_c * 100:+.1f} |")
    lines += ["", f"The RC check runs {pincap.CHECK_PIN} at {pincap.CHECK_CORNER} again through a series resistor "
              f"of {pincap.R_SERIES / 1e3:g} kohm from a {pincap.STEP_TIME * 1e12:g} ps step. The area between the step "
              "and the pin's voltage, over the resistor, is the charge of each edge, which for a linear capacitance is "
              "the charging time constant RC times the swing. It reads the pin's voltage and not its source's "
              f"current, and must agree with the charge over swing within {pincap.CHECK_PCT:g} % on each edge.", "",
              "| Pin | Corner | R (kohm) | Charge rise (fF) | RC rise (fF) | Charge fall (fF) | RC fall (fF) | "
              "Difference (%) | Passed |", "|---|---|---|---|---|---|---|---|---|"]
    checks = [check for check in checks if check]
    for check in checks:
        lines.append(f"| {check['pin']} | {check['corner']} | {check['r_series'] / 1e3:g} | "
                     f"{check['charge'][0] / femto:.4f} | {check['rc'][0] / femto:.4f} | {check['charge'][1] / femto:.4f} | "
                     f"{check['rc'][1] / femto:.4f} | {', '.join(f'{error:+.3f}' for error in check['err_pct'])} | "
                     f"{'yes' if check['passed'] else 'no'} |")
    if not checks:
        lines.append(f"| {pincap.CHECK_PIN} | {pincap.CHECK_CORNER} | not run | | | | | | |")
    return lines


def _kitref_plot(results, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from . import kitref

    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6), sharey=True)
    labels = kitref.bin_labels()
    positions = numpy.arange(len(labels))
    width = 0.8 / max(len(results), 1)
    for axis, kind in zip(axes, kitref.KINDS):
        for offset, (corner, (comparison, _)) in enumerate(results.items()):
            axis.bar(positions + offset * width, kitref.histogram(comparison.errors(kind)), width, label=corner)
        axis.set_title(f"{kind} entries against the kit")
        axis.set_xticks(positions[::2], [labels[index] for index in range(0, len(labels), 2)], rotation=60, fontsize=6)
        axis.set_xlabel("error (%)")
        axis.grid(True, axis="y", alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("entries")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def _kitref_section(build, cell, corners, folder, scope):
    """The kit comparison: each corner's enable and disable medians and the histogram of the
    signed errors."""
    from . import kitref

    results = kitref.corner_results(build, cell, [corner.name for corner in corners],
                                    lambda name: flow.kit.liberty(cell, name))
    bound = kitref.BOUND_PCT[kitref.NETLIST]
    lines = ["", "## 7. Kit comparison", "",
             "Every written delay and transition entry whose slew and total load lie inside the kit's index range is "
             "set against the kit's table of the same arc, interpolated bilinearly there. Arcs are paired by related "
             "pin, timing type and the DM and SLOW levels of their `when`. The median of the absolute relative errors "
             f"of the enable entries is bound to {bound:g} % on this {kitref.NETLIST} netlist, and a corner that misses "
             "is left out of the written library. Disable entries are compared and gate nothing. A corner that is "
             "left out is given with the comparison that the writer made before it left the cell out.", "",
             "| Corner | Library | Enable entries | Enable median (%) | Disable entries | Disable median (%) | "
             "Not compared |", "|---|---|---|---|---|---|---|"]
    for corner, (comparison, fresh) in results.items():
        if comparison.kit_absent or comparison.cell_absent:
            state = "no kit library" if comparison.kit_absent else "cell left out, not compared"
            lines.append(f"| {corner} | {state} | | | | | {'; '.join(comparison.unpaired)} |")
            continue
        medians = [comparison.median(kind) for kind in kitref.KINDS]
        lines.append(f"| {corner} | {'holds the cell' if fresh else 'cell left out'} | "
                     + " | ".join(f"{len(comparison.errors(kind))} | {'' if median is None else f'{median:.2f}'}"
                                  for kind, median in zip(kitref.KINDS, medians))
                     + f" | {'; '.join(comparison.unpaired) or 'none'} |")
    for kind in kitref.KINDS:
        lines += ["", f"The following table counts the signed errors of the {kind} entries, written less kit over kit, "
                      f"in {kitref.BIN_PCT:g} % bins.", "",
                  "| Error (%) | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
        counts = {corner: kitref.histogram(comparison.errors(kind)) for corner, (comparison, _) in results.items()}
        for index, label in enumerate(kitref.bin_labels()):
            lines.append(f"| {label} | " + " | ".join(str(counts[corner][index]) for corner in results) + " |")
    png = (folder if scope == "sample" else Path(build) / "plots") / "kitref_histogram.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    _kitref_plot(results, png)
    lines += ["", f"![kit comparison]({'' if scope == 'sample' else '../build/plots/'}{png.name})"]
    return lines


def write_arcs(build, cell, configurations, corners, run_name, folder, scope="sample"):
    """The arcs report: disable definition, its check against the kit, the grid, the step check,
    the runs counted by kind and the tables of the first configuration."""
    from . import liberty, tristate

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("gpiov2_arcs.md" if scope == "sample" else f"gpiov2_arcs_{scope}.md")
    outputs = [configuration for configuration in configurations if configuration.mode.output]
    header = liberty.read_header(flow.kit.liberty(cell, corners[0].name), cell)
    slews, loads = tristate.GRIDS[scope]
    left_out_path = flow.liberty_left_out_path(build, cell)
    left_out = flow.read_json(left_out_path, "cells left out") if left_out_path.exists() else {}
    lines = ["# gpiov2 three-state arcs OE_N to PAD", "",
             f"Generated by 'abrix report' (abrix/report.py) from the run {run_name}, scope {scope}. The libraries are "
             f"build/lib/CORNER/{cell}_CORNER.lib, which are not committed; libs/ holds the sample at tt.", "",
             "## 1. Method", "",
             "An enable arc starts with PAD held at the other rail until the OE_N edge and is measured from OE_N at "
             f"{header.input_threshold(False) * 100:g} % of VCCD to PAD at {header.output_threshold(True) * 100:g} % of "
             f"VDDIO, with the transition between {header.slew_thresholds(True)[0] * 100:g} % and "
             f"{header.slew_thresholds(True)[1] * 100:g} %. " + liberty.disable_definition(header), "",
             "The load index is the total PAD-net capacitance. The deck's capacitor is the index less the PAD's own "
             "capacitance of the receiver state from which PAD moves (IN low for a rise, IN high for a fall), and OpenSTA "
             "adds the library's PAD capacitance to a set_load in the same way (tests/test_sta.py). "
             f"The grid is {len(slews)} input slews ({', '.join(f'{slew:g}' for slew in slews)} ns) by {len(loads)} total loads "
             f"({', '.join(f'{load:g}' for load in loads)} pF)"
             + (", fixed in advance for the CI sample." if scope == "sample" else "."), "",
             "## 2. Disable definition against the kit", "",
             "The definition is checked at the kit's load nearest 90 pF and at its last load, at its fastest slew, before "
             f"any grid is run. The delay must lie within a factor of {tristate.DEFINITION_FACTOR:g} of the kit's at the "
             f"nearer load, and its rise to the last load within {tristate.DEFINITION_RISE_SLACK:g} of the kit's rise.", "",
             "| Corner | Arc | Load (pF) | Delay (ns) | Kit (ns) | Difference (%) | Rise to last load | Kit's rise | Passed |",
             "|---|---|---|---|---|---|---|---|---|"]
    records = {}
    for corner in corners:
        for configuration in outputs:
            stem = flow.tables_folder(build, corner.name, cell) / f"{configuration.name}.arcs.json"
            if stem.exists():
                records[(configuration, corner)] = flow.read_json(stem, "arc tables")
        for (configuration, found_corner), record in records.items():
            if found_corner != corner:
                continue
            for name, check in record["definition"].items():
                for load, delay, kit_delay, error in zip(check["loads_pf"], check["delay"], check["kit_delay"], check["err_pct"]):
                    lines.append(f"| {corner.name} | {name} | {load:g} | {delay * 1e9:.4f} | {kit_delay * 1e9:.4f} | "
                                 f"{error:+.1f} | {check['ratio']:.3f} | {check['kit_ratio']:.3f} | "
                                 f"{'yes' if check['passed'] else 'no'} |")
    lines += ["", "## 3. Step check", "",
              f"Two points of each arc (the fastest slew into the least load, and the slowest slew into the middle load) "
              f"are run again at half the step. The bound is {tristate.STEP_CHECK_PCT:g} % on delay and transition.", "",
              "| Configuration | Corner | Arc | Slew (ns) | Load (pF) | Delay (%) | Transition (%) | Passed |",
              "|---|---|---|---|---|---|---|---|"]
    for (configuration, corner), record in records.items():
        for name, checks in record["step_check"].items():
            for check in checks:
                slew, load = check["point"]
                lines.append(f"| {configuration.name} | {corner.name} | {name} | {slew:g} | {load:g} | "
                             f"{check['delay_err_pct']:.3f} | {check['transition_err_pct']:.3f} | "
                             f"{'yes' if check['passed'] else 'no'} |")
    costs = {**_arc_costs(build), **_arc_costs(build, "pincap")}
    lines += ["", "## 4. Runs", "", "Enable and disable runs are counted apart, and so are the input pin runs of section 6 "
              "and their RC check. The figures are those of the runs that made the tables; a run taken from the cache "
              "counts with the figures of the run that made it.", "",
              "| Kind | Runs | Time points | Core time (s) |", "|---|---|---|---|"]
    lines += [f"| {kind} | {runs} | {points} | {seconds:.0f} |" for kind, (runs, points, seconds) in sorted(costs.items())]
    lines += ["", "## 5. PAD capacitance", "", "The PAD capacitance is C of Z_comm of the disabled pad in each receiver state, "
              "at the configuration's operating frequency. The following table sets it beside the kit library's PAD "
              "capacitance at the same corner. The kit's value comes from its own characterisation, which may have "
              "included the bond pad's metal and the wiring of the ESD structures from the layout, while the schematic "
              "netlist simulated here holds only the devices.", "",
              "| Corner | rise_capacitance, IN low (pF) | fall_capacitance, IN high (pF) | capacitance (pF) | Kit (pF) | "
              "Difference (%) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        kit_c = liberty.kit_pad_capacitance(flow.kit.liberty(cell, corner.name), cell)[2]
        try:
            found = [flow.read_arcs(build, cell, configuration, corner) for configuration in outputs]
        except flow.FlowError:
            lines.append(f"| {corner.name} | left out | left out | left out | {kit_c * 1e12:.4f} | |")
            continue
        rise, fall, mean = liberty.pad_capacitance(found)
        lines.append(f"| {corner.name} | {rise * 1e12:.4f} | {fall * 1e12:.4f} | {mean * 1e12:.4f} | "
                     f"{kit_c * 1e12:.4f} | {(mean - kit_c) / kit_c * 100:+.1f} |")
    lines += _input_pin_section(build, cell, corners)
    lines += _kitref_section(build, cell, corners, folder, scope)
    if left_out:
        lines += ["", "## 8. Left out", "", "The cell is left out of the library at the corners below."]
        lines += [f"- {corner}: {'; '.join(misses)}" for corner, misses in left_out.items()]
    first = next(((configuration, corner) for (configuration, corner) in records if corner.name == "tt"), None)
    if first:
        record = records[first]
        lines += ["", f"## {9 if left_out else 8}. Tables of {first[0].name} at tt", "",
                  "Each table gives delay and transition in ns; rows are input slews and columns total loads in pF."]
        for name, table in record["arcs"].items():
            lines += ["", f"{name}:", "", "| Slew (ns) | " + " | ".join(f"{load:g}" for load in table["loads"]) + " |",
                      "|---|" + "---|" * len(table["loads"])]
            for slew, delays, transitions in zip(table["slews"], table["delay"], table["transition"]):
                lines.append(f"| {slew:g} | " + " | ".join(f"{d * 1e9:.3f} / {t * 1e9:.3f}" for d, t in zip(delays, transitions)) + " |")
        png = (folder if scope == "sample" else Path(build) / "plots") / f"arcs_{first[0].name}_tt.png"
        png.parent.mkdir(parents=True, exist_ok=True)
        _arc_plot(record, png, f"{first[0].name} at tt")
        lines += ["", f"![arcs]({'' if scope == 'sample' else '../build/plots/'}{png.name})"]
    path.write_text("\n".join(lines) + "\n")
    return path
