"""Model and yield benches: transistor runs at one corner, then the real-number model on their
figures."""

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
DECISION_DRAWS = 20
# The yield's draws search the flip to 78.2 uV, four times the decision bench's 19.5 uV, in
# 4.0 runs a draw against 5.8 (the search replayed on the 63 flips of the clean-clone CI run
# of commit a1a52fa). Only the sigmas are taken from them; taking the bracket's midpoint adds
# about (78.2 uV)^2 / 12 to each variance at most, 3 % on the smallest offset sigma (0.091 mV
# at tt), to the safe side. In the clean-clone CI run of commit 9ff0366 the offset sigmas
# came out 1.6 % (tt, ss_cold) and 6.3 % (ff_hot) above those of the 19.5 uV draws of commit
# a1a52fa's run, 0.093, 0.130 and 0.203 mV, and every yield stayed at 100 %.
DECISION_RESOLUTION = "78.2u"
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


def write_deck(template, work, includes, code=None, resolution=None):
    """The template's title, the corner's header and netlist, then the template's body, with
    the code or the search's resolution in place of the template's own."""
    title, body = template.read_text().split("\n", 1)
    for value, pattern, line, name in ((code, r"^\.param code=\d+$", ".param code={}", "code"),
                                       (resolution, r"^set resolution = \S+$",
                                        "set resolution = {}", "resolution")):
        if value is not None:
            body, found = re.subn(pattern, line.format(value), body, flags=re.M)
            if found != 1:
                raise BenchError(f"{template} sets the {name} {found} times, not once")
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


def calibration_run(root, work, parameters, entry):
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
         f"+tau_r_high={entry['tau_r_long'] * 1e9:.6g}"],
        cwd=work, capture_output=True, text=True)
    (work / "calibration.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the calibration testbench failed, see {work}/calibration.log")
    return model_fit.calibration_results(result.stdout, CALIBRATION_CASES)


def decision_draw(root, work, header, netlist, cells, seed):
    """One mismatch draw of the decision bench, its printed figures, searched to
    DECISION_RESOLUTION."""
    folder = work / f"decision_{seed}"
    deck = write_deck(root / "benches/decision.sp", folder,
                      [mismatch_header(header, work, seed), netlist, cells],
                      resolution=DECISION_RESOLUTION)
    return ngspice(deck)


def residue_code(root, work, common, code):
    """OUTA residue of the core after one avalanche at a code, in V."""
    deck = write_deck(root / "model/core_residue.sp", work / f"residue_{code}", common, code)
    ngspice(deck)
    table = waves.read_table(deck.parent / "residue.dat")
    return model_fit.residue(waves.column(table, "time"), waves.column(table, "v(xcore.outa)"),
                             TRIGGER, RESIDUE_AFTER)


def residue_codes(code):
    return sorted({max(0, code - RESIDUE_CODES), min(model_fit.CODES - 1, code + RESIDUE_CODES)})


def characterise(root, work, header, netlist, draws=0, residues=False, workers=2):
    """Block simulations at this corner, reduced to the model's parameters, with a number of
    decision draws for the sigmas and optionally the residue runs, a number of ngspice runs
    at a time."""
    cells = standard_cells(header)
    common = [header, netlist, cells, root / "ip/amp.spice"]
    core = common + [root / "ip/core.spice", root / "bench/spad.spice",
                     root / "bench/sources.spice", root / "model/core_circuit.spice"]
    network_deck = write_deck(root / "model/network_sweep.sp", work,
                              common + [root / "bench/spad.spice"])
    amplifier_deck = write_deck(root / "model/amplifier.sp", work,
                                common + [root / "bench/sources.spice"])

    # The core runs wait for the code from the sweep and go ahead of the decision draws,
    # which need no code.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        network_job = pool.submit(ngspice, network_deck)
        amplifier_job = pool.submit(ngspice, amplifier_deck)
        table = model_fit.network_table(network_job.result())
        code = model_fit.compensating_code(table)
        core_job = pool.submit(
            ngspice, write_deck(root / "model/core_transient.sp", work, core, code))
        residue_jobs = {other: pool.submit(residue_code, root, work, core, other)
                        for other in residue_codes(code)} if residues else {}
        draw_jobs = [pool.submit(decision_draw, root, work, header, netlist, cells, seed)
                     for seed in range(1, draws + 1)]
        core_text = core_job.result()
        amplifier_text = amplifier_job.result()
        draw_texts = [job.result() for job in draw_jobs]
        residue_levels = {other: job.result() for other, job in residue_jobs.items()}

    amplifier = model_fit.named_figures(
        amplifier_text, "amplifier", ["gain", "tau", "slew", "clip_high", "clip_low"])
    comparator = model_fit.named_figures(
        amplifier_text, "comparator", ["rise_trip", "fall_trip", "reference"])
    avalanche = waves.read_table(work / "avalanche.dat")
    time = waves.column(avalanche, "time")
    pad = waves.column(avalanche, "v(pad)")
    outa = waves.column(avalanche, "v(xcore.outa)")
    out = waves.column(avalanche, "v(out)")
    supply = float(environment("SIGNOFF_VDD"))

    # Benches without draws give the model no decision offset or noise.
    offset_sigma, noise_sigma = (model_fit.decision_sigmas(draw_texts, draws) if draws
                                 else (0.0, 0.0))
    return {
        "code": code,
        "table": table,
        "threshold_pad": model_fit.pad_threshold(core_text),
        "threshold_outa": model_fit.outa_threshold(core_text),
        "tau_transistor": model_fit.decay_tau(time, outa, TRIGGER),
        "pad_rest": model_fit.baseline(time, pad, TRIGGER),
        "tau_rise": model_fit.rise_tau(time, pad, TRIGGER, EXCESS),
        "delay": model_fit.comparator_delay(time, outa, out, comparator["rise_trip"], supply,
                                            TRIGGER),
        "amplifier": amplifier,
        "comparator": comparator,
        "residues": residue_levels,
        "draws": draws,
        "offset_sigma": offset_sigma,
        "noise_sigma": noise_sigma,
    }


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
        f"threshold_v {figures['threshold_outa']:.6g}",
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


def pole_arguments(figures):
    poles = pad_poles(figures["table"][figures["code"]])
    return [f"+tau_r_low={poles[0.7]:.6g}", f"+tau_r_nominal={poles[1.0]:.6g}",
            f"+tau_r_high={poles[1.3]:.6g}"]


def found_printed(found):
    return [(f"found_code_rqcd_{rqcd:.1f}".replace(".", "p"), found[rqcd]) for rqcd in RQCD]


SEARCHER = ("yield_tb", ["rtl/pzcal.sv", "model/quench.sv", "model/yield_tb.sv"])
COUNTER = ("quench_tb", ["model/quench.sv", "model/quench_tb.sv"])


def model_figures(work, parameters, figures, binaries):
    """Counts at the codes that the logic finds, the decay and the residues, on the built
    testbenches, two model runs at a time."""
    code = figures["code"]
    poles = pad_poles(figures["table"][code])

    found = model_fit.found_codes(model_run(
        binaries["yield_tb"], work, "search",
        [f"+parameters={parameters}", "+trials=0", *pole_arguments(figures)]))
    printed = found_printed(found)

    counter = binaries["quench_tb"]
    base = [f"+parameters={parameters}", f"+seed={SEED}"]
    waveform = work / "model_avalanche.dat"
    residue_waves = {other: work / f"model_residue_{other}.dat"
                     for other in sorted(figures["residues"])}

    # counting at the codes that the logic finds at every RQ CD, the rate sweep, the decay
    # and the residues; each job's error is raised where its result is read below
    with ThreadPoolExecutor(max_workers=2) as pool:
        count_jobs = {rqcd: pool.submit(model_run, counter, work, f"count_rqcd_{rqcd:.1f}",
                                        base + [f"+code={found[rqcd]}",
                                                f"+tau_r={poles[rqcd]:.6g}",
                                                f"+arrivals={ARRIVALS}"])
                      for rqcd in RQCD}
        sweep_job = pool.submit(model_run, counter, work, "model",
                                base + [f"+code={found[1.0]}", f"+arrivals={SWEEP_ARRIVALS}",
                                        "+sweep"])
        avalanche_job = pool.submit(model_run, counter, work, "avalanche",
                                    base + [f"+code={code}", f"+waveform={waveform}",
                                            "+no_counts"])
        residue_jobs = {other: pool.submit(model_run, counter, work, f"residue_{other}",
                                           base + [f"+code={other}", f"+waveform={path}",
                                                   "+no_counts"])
                        for other, path in residue_waves.items()}

    shares = {}
    for rqcd in RQCD:
        shares[rqcd] = model_fit.counts(count_jobs[rqcd].result())
        if set(shares[rqcd]) != {1.0, 2.0}:
            raise BenchError("the model did not count at both 1 and 2 Mcps")
    for rate, name in ((1.0, "1m"), (2.0, "2m")):
        for rqcd in RQCD:
            label = f"{rqcd:.1f}".replace(".", "p")
            printed.append((f"count_{name}_rqcd_{label}_pct", shares[rqcd][rate]))
        lowest, rqcd = model_fit.lowest_share(shares, rate)
        printed.append((f"count_{name}_pct", lowest))
        printed.append((f"count_{name}_worst_rqcd", rqcd))

    # counted share over rate, nominal SPAD, for the datasheet
    if len(model_fit.counts(sweep_job.result())) != 7:
        raise BenchError("the rate sweep did not count at its 7 rates")

    # compensated decay at the compensating code
    avalanche_job.result()
    model_wave = waves.read_table(waveform)
    tau_model = model_fit.decay_tau(waves.column(model_wave, "time"),
                                    waves.column(model_wave, "v(outa)"), TRIGGER)
    printed.append(("tau_model_ns", tau_model * 1e9))
    printed.append(("tau_error_pct", model_fit.error_pct(tau_model, figures["tau_transistor"])))

    # OUTA residue away from the compensating code, where the search decides
    pairs = {}
    for other, transistor in sorted(figures["residues"].items()):
        residue_jobs[other].result()
        wave = waves.read_table(residue_waves[other])
        model = model_fit.residue(waves.column(wave, "time"), waves.column(wave, "v(outa)"),
                                  TRIGGER, RESIDUE_AFTER)
        printed.append((f"residue_code_{other}_transistor_mv", transistor * 1e3))
        printed.append((f"residue_code_{other}_model_mv", model * 1e3))
        pairs[other] = (model, transistor)
    error, worst = model_fit.largest_residue_error(pairs)
    printed.append(("residue_error_pct", error))
    printed.append(("residue_worst_code", worst))
    return printed


def yield_figures(work, parameters, figures, binaries):
    """The logic's search around the model, with drawn decision offset, noise and reset phase."""
    text = model_run(binaries["yield_tb"], work, "yield",
                     [f"+parameters={parameters}", f"+trials={YIELD_TRIALS}", f"+seed={SEED}",
                      *pole_arguments(figures)])
    searched = model_fit.yield_results(text, YIELD_TRIALS)

    # The sigmas must reach the testbench as measured, to the file's 6 digits.
    for loaded, given in zip(searched["sigmas"], (figures["offset_sigma"],
                                                  figures["noise_sigma"])):
        if abs(loaded - given) > 1e-5 * abs(given):
            raise BenchError(f"the yield testbench read a sigma of {loaded:g} V, not {given:g} V")

    summary = searched["summary"]
    printed = [("decision_draws", figures["draws"]),
               ("offset_sigma_mv", figures["offset_sigma"] * 1e3),
               ("noise_sigma_mv", figures["noise_sigma"] * 1e3),
               ("offset_drawn_rms_mv", summary["offset_rms_mv"]),
               ("yield_pct", summary["yield_pct"]),
               ("yield_zero_error_worst_pct", summary["zero_error_worst_pct"]),
               ("yield_cal_time_worst_us", summary["cal_time_worst_us"])]
    for rqcd in RQCD:
        label = f"{rqcd:.1f}".replace(".", "p")
        printed.append((f"yield_rqcd_{label}_pct", searched["shares"][rqcd]))
    return printed + found_printed(searched["found"])


USAGE = "usage: model_bench.py [--yield | --logic]"


def main(arguments):
    mode = arguments[1:]
    if mode not in ([], ["--yield"], ["--logic"]):
        print(USAGE, file=sys.stderr)
        return 2
    mode = mode[0][2:] if mode else "model"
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

        # The testbenches build beside the first ngspice runs. A sign-off run starts its
        # runs in the order of the rows, the specification's before the project's, and the
        # yield bench's row is the project's, so it starts when most runs are done and runs
        # its 20 draws four at a time on the cores that they leave.
        tops = {"model": [SEARCHER, COUNTER], "yield": [SEARCHER], "logic": []}[mode]
        with ThreadPoolExecutor(max_workers=1) as builder:
            builds = {top: builder.submit(verilate, root, work, top, sources)
                      for top, sources in tops}
            figures = characterise(root, work, header, netlist,
                                   draws=DECISION_DRAWS if mode == "yield" else 0,
                                   residues=mode == "model",
                                   workers=4 if mode == "yield" else 3)
            binaries = {top: job.result() for top, job in builds.items()}
        code = figures["code"]
        parameters = parameter_file(work, figures)

        # The logic bench row takes only the calibration bench around the model.
        if mode == "logic":
            calibration = calibration_run(root, work, parameters, figures["table"][code])
            printed = [("failures", calibration["failures"]),
                       ("zero_error_worst_pct", calibration["zero_error_worst_pct"]),
                       ("cal_time_worst_us", calibration["done_time_worst_us"])]
        else:
            printed = [("code", code),
                       ("threshold_pad_mv", figures["threshold_pad"] * 1e3),
                       ("threshold_outa_mv", figures["threshold_outa"] * 1e3),
                       ("tau_transistor_ns", figures["tau_transistor"] * 1e9)]
            if mode == "yield":
                printed += yield_figures(work, parameters, figures, binaries)
            else:
                printed += model_figures(work, parameters, figures, binaries)
        status = 0
    except (BenchError, model_fit.FitError, waves.WaveError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        status = 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
