import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# Block figures from model/characterise.py and the model's parameters that they set.
PARAMETERS = {
    "r1_ohm": "R1",
    "r2_ohm": "R2",
    "cf_farad": "CF",
    "a0": "A0",
    "fu_hz": "UNITY_GAIN_FREQUENCY",
    "ron_ohm": "SWITCH_RESISTANCE",
    "hold_gain": "HOLD_GAIN",
    "hold_pedestal_v": "HOLD_PEDESTAL",
    "droop_v_per_s": "DROOP",
    "delay_1pe_s": "DELAY_1PE",
    "delay_3pe_s": "DELAY_3PE",
    "delay_10pe_s": "DELAY_10PE",
    "delay_30pe_s": "DELAY_30PE",
    "delay_100pe_s": "DELAY_100PE",
    "gate_s": "GATE_LENGTH",
}

MODEL_SOURCES = ["model/apugate_channel.sv", "rtl/sequencer.sv"]


class BenchError(Exception):
    pass


# READING
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(text, names, source):
    """The value printed as 'name = number' for each of NAMES, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{source} prints {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{source} prints {name} as {word!r}, which is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source} prints {name} as {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} does not print {', '.join(missing)}")
    return found


def read_parameters(path, names=tuple(PARAMETERS)):
    """The block figures NAMES (by default every one that the model needs), from lines of 'name value'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = "\n".join(" = ".join(line.split(None, 1)) for line in path.read_text().splitlines() if line.strip())
    return read_figures(text, list(names), str(path))


# FIGURES
def gain_error_pct(model, transistors):
    """How far the model's charge gain is from the transistors', as a percentage of the latter."""
    if transistors <= 0 or model <= 0:
        raise BenchError(f"a charge gain is not positive (model {model:.4g}, transistors {transistors:.4g} mV/pC)")
    return 100 * abs(model / transistors - 1)


def model_arguments(parameters, top):
    """iverilog's -P options that set the model bench's parameters from the block figures."""
    return [f"-P{top}.{PARAMETERS[name]}={parameters[name]:.9g}" for name in PARAMETERS]


# RUNS
def check_run(done, log, what):
    if done.returncode != 0:
        raise BenchError(f"{what} exited {done.returncode}; see {log}")
    text = Path(log).read_text(errors="replace")
    if re.search(r"(?m)^\s*Error", text):
        raise BenchError(f"{what} printed an error; see {log}")
    return text


def rooted(text, folder):
    """TEXT with the project's root, as d_cosim and the sourced onset check name it, set to FOLDER."""
    return text.replace("$ROOT", str(folder))


def channel_deck(folder):
    """The channel run's deck and the files it includes, in FOLDER, with the corner's header and cells."""
    benches = folder / "benches"
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "rtl").mkdir(parents=True, exist_ok=True)
    benches.mkdir(exist_ok=True)
    for name in ["board.spice", "pmt_pulse.spice", "channel_bench.spice", "onset_check.spice"]:
        shutil.copy(ROOT / "benches" / name, benches / name)
    for name in ["channel.spice", "sequencer_edges.spice"]:
        (folder / "spice" / name).write_text(rooted((ROOT / "spice" / name).read_text(), folder))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "build" / "rtl" / "sequencer.vvp"),
                    str(ROOT / "rtl" / "sequencer_cosim.sv"), str(ROOT / "rtl" / "sequencer.sv")], check=True)

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {OSDI / model}.osdi" for model in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]]
    (benches / ".spiceinit").write_text("\n".join(init) + "\n")

    lines = rooted((ROOT / "model" / "channel_run.sp").read_text(), folder).splitlines()
    header = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    (benches / "channel_run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    return benches


def start_channel(folder):
    benches = channel_deck(folder)
    log = open(benches / "channel_run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "channel_run.sp"], cwd=benches, stdout=log, stderr=subprocess.STDOUT)


def start_blocks(folder):
    log = open(folder.parent / "characterise.log", "w")
    return subprocess.Popen([sys.executable, "model/characterise.py", str(folder)], stdout=log,
                            stderr=subprocess.STDOUT)


def run_model(folder, parameters, record="gain"):
    """The model bench's log for one record (gain, transfer or walk) with the block figures."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{record}.vvp"
    sources = [str(ROOT / "model" / "channel_tb.sv")] + [str(ROOT / source) for source in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), f'-Pchannel_tb.RECORD="{record}"']
                   + model_arguments(parameters, "channel_tb") + sources, check=True)
    log = folder / f"{record}.log"
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(binary)], stdout=output, stderr=subprocess.STDOUT)
    return check_run(done, log, f"the model's {record} run")


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    blocks = out / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    characterising = start_blocks(blocks)
    channel = start_channel(out / "channel")

    channel_log = out / "channel" / "benches" / "channel_run.log"
    channel_text = check_run(subprocess.CompletedProcess([], channel.wait()), channel_log, "the channel run")
    transistors = read_figures(channel_text, ["gain_mv_pc", "hits"], str(channel_log))
    blocks_done = subprocess.CompletedProcess([], characterising.wait())
    check_run(blocks_done, out / "characterise.log", "model/characterise.py")
    if transistors["hits"] != 2:
        raise BenchError(f"the channel run flagged {transistors['hits']:g} of its two events")

    parameters = read_parameters(blocks / "parameters.txt")
    model_log = out / "model" / "gain.log"
    model = read_figures(run_model(out / "model", parameters), ["model_gain_mv_pc", "hits"], str(model_log))
    if model["hits"] != 2:
        raise BenchError(f"the model flagged {model['hits']:g} of its two events")

    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"transistor_gain_mv_pc = {transistors['gain_mv_pc']:.5f}")
    print(f"model_gain_mv_pc = {model['model_gain_mv_pc']:.5f}")
    print(f"gain_error_pct = {gain_error_pct(model['model_gain_mv_pc'], transistors['gain_mv_pc']):.4f}")


def record(name, parameters, table):
    """A long record of the model with the block figures of one corner, as rows of numbers. The columns
    are named in the run's log."""
    folder = Path(table).resolve().parent / f"{name}_run"
    text = run_model(folder, read_parameters(parameters), name)
    rows = [line for line in text.splitlines() if line[:1].isdigit()]
    if len(rows) < 2:
        raise BenchError(f"the model's {name} run printed no table; see {folder}")
    Path(table).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["record"] and len(sys.argv) == 5:
            record(*sys.argv[2:])
        elif len(sys.argv) == 1:
            main()
        else:
            raise BenchError("usage: model_bench.py, or model_bench.py record gain|transfer|walk PARAMETERS TABLE")
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
