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
SEED = 1
CALIBRATION_CASES = 60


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


def write_deck(template, work, includes, code=None):
    """The template's title, the corner's header and netlist, then the template's body."""
    title, body = template.read_text().split("\n", 1)
    if code is not None:
        body, found = re.subn(r"^\.param code=\d+$", f".param code={code}", body, flags=re.M)
        if found != 1:
            raise BenchError(f"{template} sets no code")
    lines = [title] + [f".include {path}" for path in includes]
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


def model_run(root, work, parameters, code, threshold):
    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    sources = [str(root / "model/quench.sv"), str(root / "model/quench_tb.sv")]
    compile_log = work / "verilator.log"
    with open(compile_log, "w") as handle:
        result = subprocess.run(
            ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--Mdir", str(build),
             "-o", "quench_tb", "--top-module", "quench_tb", *sources],
            cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model did not build, see {compile_log}")
    waveform = work / "model_avalanche.dat"
    result = subprocess.run(
        [str(build / "quench_tb"), f"+parameters={parameters}", f"+waveform={waveform}",
         f"+code={code}", f"+threshold_pad={threshold:.6g}", f"+arrivals={ARRIVALS}",
         f"+seed={SEED}"],
        cwd=work, capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed (exit {result.returncode}), see {work}/model.log")
    return result.stdout, waveform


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


def characterise(root, work, header, netlist):
    """Block simulations at this corner, reduced to the model's parameters."""
    cells = standard_cells(header)
    common = [header, netlist, cells, root / "ip/amp.spice"]
    network_deck = write_deck(root / "model/network_sweep.sp", work,
                              common + [root / "bench/spad.spice"])
    amplifier_deck = write_deck(root / "model/amplifier.sp", work,
                                common + [root / "bench/sources.spice"])

    # The amplifier runs beside the sweep and then the core transient, which waits for
    # the code from the sweep.
    with ThreadPoolExecutor(max_workers=1) as pool:
        amplifier_job = pool.submit(ngspice, amplifier_deck)
        network_text = ngspice(network_deck)
        table = model_fit.network_table(network_text)
        code = model_fit.compensating_code(table)
        core_deck = write_deck(root / "model/core_transient.sp", work,
                               common + [root / "ip/core.spice", root / "bench/spad.spice",
                                         root / "bench/sources.spice"], code)
        core_text = ngspice(core_deck)
        amplifier_text = amplifier_job.result()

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
    }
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
    ]
    for index, entry in sorted(figures["table"].items()):
        lines.append(f"code {index} {entry['tau_p'] * 1e9:.6g} {entry['tau_z'] * 1e9:.6g} "
                     f"{entry['division']:.6g}")
    path = work / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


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

        figures = characterise(root, work, header, netlist)
        code = figures["code"]
        printed.append(("code", code))
        printed.append(("threshold_pad_mv", figures["threshold_pad"] * 1e3))
        printed.append(("tau_transistor_ns", figures["tau_transistor"] * 1e9))

        parameters = parameter_file(work, figures)

        # The logic bench row takes only the calibration bench around the model.
        if logic_only:
            calibration = calibration_run(root, work, parameters, figures["table"][code])
            printed = [("failures", calibration["failures"]),
                       ("zero_error_worst_pct", calibration["zero_error_worst_pct"]),
                       ("cal_time_worst_us", calibration["done_time_worst_us"])]
            for name, value in printed:
                print(f"{name} = {value:.6g}")
            return 0

        text, waveform = model_run(root, work, parameters, code, figures["threshold_pad"])
        shares = model_fit.counts(text)
        if set(shares) != {1.0, 2.0}:
            raise BenchError("the model did not count at both 1 and 2 Mcps")
        model_wave = waves.read_table(waveform)
        tau_model = model_fit.decay_tau(waves.column(model_wave, "time"),
                                        waves.column(model_wave, "v(outa)"), TRIGGER)
        printed.append(("tau_model_ns", tau_model * 1e9))
        printed.append(("tau_error_pct", model_fit.error_pct(tau_model, figures["tau_transistor"])))
        printed.append(("count_1m_pct", shares[1.0]))
        printed.append(("count_2m_pct", shares[2.0]))

        calibration = calibration_run(root, work, parameters, figures["table"][code])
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
