"""Model bench: transistor runs at one corner, then the real-number model on their figures."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import waves  # noqa: E402

# bench SPAD: VA - VB, and the hold current times RD
EXCESS = 2.0
HOLD_DROP = 100e-6 * 1e3
VCM = 0.15
TRIGGER = 100e-9
ARRIVALS = 5000
SWEEP_ARRIVALS = 2000
SEED = 1
CALIBRATION_CASES = 60
DECISION_DRAWS = 4
YIELD_TRIALS = 1000
RESIDUE_AFTER = 400e-9
RESIDUE_CODES = 8
RQCD = (0.7, 1.0, 1.3)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through the sign-off tool")
    return value


def standard_cells(header):
    """The kit's standard-cell SPICE, beside the model libraries that the header loads."""
    root = os.environ.get("PDK_ROOT")
    if root:
        path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    else:
        match = re.search(r"(\S+)/libs\.tech/ngspice/", Path(header).read_text())
        if not match:
            raise BenchError("cannot find the kit from the header")
        path = Path(match.group(1)) / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"no standard cells at {path}")
    return path


def mismatch_header(header, work, seed):
    """The corner's header on the kit's mismatch sections, with a seed of its own."""
    text = Path(header).read_text()
    text, sections = re.subn(
        r"^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?:_mismatch)?[ \t]*$",
        r"\1_mismatch", text, flags=re.M)
    if sections != 5:
        raise BenchError(f"{header}: found {sections} of the 5 model sections with mismatch")
    text, seeds = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if seeds != 1:
        raise BenchError(f"{header}: no single seed option")
    path = work / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def write_deck(template, work, includes, code=None):
    """The template's title, the corner's header and netlist, then the template's body."""
    title, body = template.read_text().split("\n", 1)
    if code is not None:
        body, found = re.subn(r"^\.param code=\d+$", f".param code={code}", body, flags=re.M)
        if found != 1:
            raise BenchError(f"{template} sets no code")
    root = template.resolve().parent.parent
    body = re.sub(r"^\.include \.\./(\S+)$", lambda match: f".include {root / match[1]}", body,
                  flags=re.M)
    lines = [title] + [f".include {path}" for path in includes]
    work.mkdir(parents=True, exist_ok=True)
    deck = work / template.name
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    return text


def verilate(root, work, top, sources):
    build = work / f"verilator_{top}"
    shutil.rmtree(build, ignore_errors=True)
    log = work / f"verilator_{top}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--timescale", "1ns/1ps",
             "--Mdir", str(build), "-o", top, "--top-module", top,
             *[str(root / source) for source in sources]],
            cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{top} did not build, see {log}")
    return build / top


def model_run(binary, work, name, arguments):
    result = subprocess.run([str(binary), *arguments], cwd=work, capture_output=True, text=True)
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run {name} failed (exit {result.returncode}), see {log}")
    return result.stdout


def calibration_run(root, work, parameters, entry, threshold):
    """pzcal around the model at this corner's parameters, at RQ CD 0.7 and 1.3 (Icarus)."""
    image = work / "calibration.vvp"
    sources = [str(root / "rtl/pzcal.sv"), str(root / "model/quench.sv"),
               str(root / "model/calibration_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        (work / "calibration.log").write_text(result.stdout + result.stderr)
        raise BenchError(f"the calibration testbench did not build, see {work}/calibration.log")
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+parameters={parameters}",
         f"+tau_r_low={entry['tau_r_short'] * 1e9:.6g}",
         f"+tau_r_high={entry['tau_r_long'] * 1e9:.6g}", f"+threshold_pad={threshold:.6g}"],
        cwd=work, capture_output=True, text=True)
    (work / "calibration.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the calibration testbench failed, see {work}/calibration.log")
    return model_fit.calibration_results(result.stdout, CALIBRATION_CASES)


def decision_draw(root, work, header, netlist, cells, seed):
    """One mismatch draw of the decision bench: its residual offset and its noise, in mV."""
    folder = work / f"decision_{seed}"
    deck = write_deck(root / "benches/decision.sp", folder,
                      [mismatch_header(header, work, seed), netlist, cells])
    return model_fit.printed_figures(ngspice(deck), ["offset_mv", "noise_mv_est"])


def residue_code(root, work, common, code):
    """OUTA residue of the core after one avalanche at a code, in V."""
    deck = write_deck(root / "model/core_residue.sp", work / f"residue_{code}", common, code)
    ngspice(deck)
    table = waves.read_table(deck.parent / "residue.dat")
    return model_fit.residue(waves.column(table, "time"), waves.column(table, "v(xcore.outa)"),
                             TRIGGER, RESIDUE_AFTER)


def residue_codes(code):
    return sorted({max(0, code - RESIDUE_CODES), min(model_fit.CODES - 1, code + RESIDUE_CODES)})


def characterise(root, work, header, netlist, full=True):
    """Block simulations at this corner, reduced to the model's parameters. Without full, the
    decision draws and the residue runs are left out."""
    cells = standard_cells(header)
    common = [header, netlist, cells, root / "ip/amp.spice"]
    core = common + [root / "ip/core.spice", root / "bench/spad.spice",
                     root / "bench/sources.spice", root / "model/core_circuit.spice"]
    network_deck = write_deck(root / "model/network_sweep.sp", work,
                              common + [root / "bench/spad.spice"])
    amplifier_deck = write_deck(root / "model/amplifier.sp", work,
                                common + [root / "bench/sources.spice"])

    # The amplifier and the decision draws run beside the sweep and then the core transients,
    # which wait for the code from the sweep.
    with ThreadPoolExecutor(max_workers=2) as pool:
        amplifier_job = pool.submit(ngspice, amplifier_deck)
        draws = [pool.submit(decision_draw, root, work, header, netlist, cells, seed)
                 for seed in range(1, DECISION_DRAWS + 1)] if full else []
        network_text = ngspice(network_deck)
        table = model_fit.network_table(network_text)
        code = model_fit.compensating_code(table)
        residues = {other: pool.submit(residue_code, root, work, core, other)
                    for other in residue_codes(code)} if full else {}
        core_text = ngspice(write_deck(root / "model/core_transient.sp", work, core, code))
        amplifier_text = amplifier_job.result()
        draws = [draw.result() for draw in draws]
        residues = {other: job.result() for other, job in residues.items()}

    amplifier = model_fit.named_figures(
        amplifier_text, "amplifier", ["gain", "tau", "slew", "clip_high", "clip_low"])
    comparator = model_fit.named_figures(
        amplifier_text, "comparator", ["rise_trip", "fall_trip", "reference"])
    threshold = model_fit.pad_threshold(core_text)
    avalanche = waves.read_table(work / "avalanche.dat")
    time = waves.column(avalanche, "time")
    pad = waves.column(avalanche, "v(pad)")
    outa = waves.column(avalanche, "v(xcore.outa)")
    out = waves.column(avalanche, "v(out)")
    supply = float(environment("SIGNOFF_VDD"))

    figures = {
        "code": code,
        "table": table,
        "threshold_pad": threshold,
        "tau_transistor": model_fit.decay_tau(time, outa, TRIGGER),
        "pad_rest": model_fit.baseline(time, pad, TRIGGER),
        "tau_rise": model_fit.rise_tau(time, pad, TRIGGER, EXCESS),
        "delay": model_fit.comparator_delay(time, outa, out, comparator["rise_trip"], supply,
                                            TRIGGER),
        "amplifier": amplifier,
        "comparator": comparator,
        "residues": residues,
        # The calibration testbench of the logic bench draws no offset or noise.
        "offset_sigma": 0.0,
        "noise_sigma": 0.0,
    }
    if full:
        figures["offset_sigma"] = model_fit.rms([draw["offset_mv"] for draw in draws]) * 1e-3
        figures["noise_sigma"] = model_fit.rms([draw["noise_mv_est"] for draw in draws]) * 1e-3
    return figures


def parameter_file(work, figures):
    code = figures["code"]
    amplifier = figures["amplifier"]
    comparator = figures["comparator"]
    lines = [
        f"excess_v {EXCESS}",
        f"hold_drop_v {HOLD_DROP}",
        f"pad_rest_v {figures['pad_rest']:.6g}",
        f"tau_rise_ns {figures['tau_rise'] * 1e9:.6g}",
        f"tau_r_ns {figures['table'][code]['tau_r'] * 1e9:.6g}",
        f"vcm_v {VCM}",
        f"gain {amplifier['gain']:.6g}",
        f"tau_amp_ns {amplifier['tau'] * 1e9:.6g}",
        f"slew_v_per_ns {amplifier['slew'] * 1e-9:.6g}",
        f"clip_high_v {amplifier['clip_high']:.6g}",
        f"clip_low_v {amplifier['clip_low']:.6g}",
        f"hysteresis_v {comparator['rise_trip'] - comparator['fall_trip']:.6g}",
        f"delay_ns {figures['delay'] * 1e9:.6g}",
        f"offset_sigma_v {figures['offset_sigma']:.6g}",
        f"noise_sigma_v {figures['noise_sigma']:.6g}",
    ]
    for index, entry in sorted(figures["table"].items()):
        lines.append(f"code {index} {entry['tau_p'] * 1e9:.6g} {entry['tau_z'] * 1e9:.6g} "
                     f"{entry['division']:.6g}")
    path = work / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def pad_poles(entry):
    """The pad pole in ns at RQ CD 0.7, 1.0 and 1.3."""
    return dict(zip(RQCD, (entry["tau_r_short"] * 1e9, entry["tau_r"] * 1e9,
                           entry["tau_r_long"] * 1e9)))


def model_figures(root, work, parameters, figures):
    """The yield of the logic's search, then the counts, the decay and the residues."""
    code = figures["code"]
    threshold = f"+threshold_pad={figures['threshold_pad']:.6g}"
    poles = pad_poles(figures["table"][code])
    printed = [("offset_sigma_mv", figures["offset_sigma"] * 1e3),
               ("noise_sigma_mv", figures["noise_sigma"] * 1e3)]

    searcher = verilate(root, work, "yield_tb",
                        ["rtl/pzcal.sv", "model/quench.sv", "model/yield_tb.sv"])
    text = model_run(searcher, work, "yield",
                     [f"+parameters={parameters}", threshold, f"+trials={YIELD_TRIALS}",
                      f"+seed={SEED}", f"+tau_r_low={poles[0.7]:.6g}",
                      f"+tau_r_nominal={poles[1.0]:.6g}", f"+tau_r_high={poles[1.3]:.6g}"])
    searched = model_fit.yield_results(text, YIELD_TRIALS)
    summary = searched["summary"]
    printed += [("yield_pct", summary["yield_pct"]),
                ("yield_zero_error_worst_pct", summary["zero_error_worst_pct"]),
                ("yield_cal_time_worst_us", summary["cal_time_worst_us"])]
    for rqcd in RQCD:
        printed.append((f"found_code_rqcd_{rqcd:.1f}".replace(".", "p"), searched["found"][rqcd]))

    counter = verilate(root, work, "quench_tb", ["model/quench.sv", "model/quench_tb.sv"])
    base = [f"+parameters={parameters}", threshold, f"+seed={SEED}"]

    # counting at the codes that the logic finds, at every RQ CD
    shares = {}
    for rqcd in RQCD:
        found = searched["found"][rqcd]
        text = model_run(counter, work, f"count_rqcd_{rqcd:.1f}",
                         base + [f"+code={found}", f"+tau_r={poles[rqcd]:.6g}",
                                 f"+arrivals={ARRIVALS}"])
        shares[rqcd] = model_fit.counts(text)
        if set(shares[rqcd]) != {1.0, 2.0}:
            raise BenchError("the model did not count at both 1 and 2 Mcps")
    printed.append(("count_1m_pct", min(share[1.0] for share in shares.values())))
    printed.append(("count_2m_pct", min(share[2.0] for share in shares.values())))

    # counted share over rate, nominal SPAD, for the datasheet
    text = model_run(counter, work, "model",
                     base + [f"+code={searched['found'][1.0]}", f"+arrivals={SWEEP_ARRIVALS}",
                             "+sweep"])
    if len(model_fit.counts(text)) != 7:
        raise BenchError("the rate sweep did not count at its 7 rates")

    # compensated decay at the compensating code
    waveform = work / "model_avalanche.dat"
    model_run(counter, work, "avalanche",
              base + [f"+code={code}", f"+waveform={waveform}", "+no_counts"])
    model_wave = waves.read_table(waveform)
    tau_model = model_fit.decay_tau(waves.column(model_wave, "time"),
                                    waves.column(model_wave, "v(outa)"), TRIGGER)
    printed.append(("tau_model_ns", tau_model * 1e9))
    printed.append(("tau_error_pct", model_fit.error_pct(tau_model, figures["tau_transistor"])))

    # OUTA residue away from the compensating code, where the search decides
    errors = []
    for other, transistor in sorted(figures["residues"].items()):
        waveform = work / f"model_residue_{other}.dat"
        model_run(counter, work, f"residue_{other}",
                  base + [f"+code={other}", f"+waveform={waveform}", "+no_counts"])
        wave = waves.read_table(waveform)
        model = model_fit.residue(waves.column(wave, "time"), waves.column(wave, "v(outa)"),
                                  TRIGGER, RESIDUE_AFTER)
        printed.append((f"residue_code_{other}_transistor_mv", transistor * 1e3))
        printed.append((f"residue_code_{other}_model_mv", model * 1e3))
        errors.append(model_fit.residue_error_pct(model, transistor))
    printed.append(("residue_error_pct", max(errors)))
    return printed


def main(arguments):
    logic_only = arguments[1:] == ["--logic"]
    if arguments[1:] and not logic_only:
        print("usage: model_bench.py [--logic]", file=sys.stderr)
        return 2
    root = Path.cwd()
    if not (root / "model/quench.sv").is_file():
        print("model_bench: run from the project root", file=sys.stderr)
        return 2
    printed = []
    try:
        work = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        work.mkdir(parents=True, exist_ok=True)

        figures = characterise(root, work, header, netlist, full=not logic_only)
        code = figures["code"]
        parameters = parameter_file(work, figures)

        # The logic bench row takes only the calibration bench around the model.
        if logic_only:
            calibration = calibration_run(root, work, parameters, figures["table"][code],
                                          figures["threshold_pad"])
            printed = [("failures", calibration["failures"]),
                       ("zero_error_worst_pct", calibration["zero_error_worst_pct"]),
                       ("cal_time_worst_us", calibration["done_time_worst_us"])]
            for name, value in printed:
                print(f"{name} = {value:.6g}")
            return 0

        printed.append(("code", code))
        printed.append(("threshold_pad_mv", figures["threshold_pad"] * 1e3))
        printed.append(("tau_transistor_ns", figures["tau_transistor"] * 1e9))
        printed += model_figures(root, work, parameters, figures)

        calibration = calibration_run(root, work, parameters, figures["table"][code],
                                      figures["threshold_pad"])
        printed.append(("logic_failures", calibration["failures"]))
        printed.append(("logic_zero_error_pct", calibration["zero_error_worst_pct"]))
        printed.append(("logic_cal_time_us", calibration["done_time_worst_us"]))
        status = 0
    except (BenchError, model_fit.FitError, waves.WaveError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        status = 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
