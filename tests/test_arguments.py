"""Command line count tests"""

import argparse
import re

import pytest

from kasol import arguments, batch, cli, mc
from kasol.config import ROOT
from kasol.study import bench_optimize, bias_variants, characterise, compression, crossings_lna, stage1_sweep

FBB = "wsn-0v6-fbb"

# every count option: the command's main, the arguments it needs besides, the option and the program's name
COUNTS = [
    (cli.main, ["batch", FBB], "--workers", "kasol batch"),
    (cli.main, ["optimize", FBB], "--trials", "kasol optimize"),
    (cli.main, ["optimize", FBB, "--trials", "3"], "--workers", "kasol optimize"),
    (cli.main, ["optimize", FBB, "--trials", "3"], "--batch", "kasol optimize"),
    (batch.main, ["--bench", FBB], "--count", "python -m kasol.batch"),
    (batch.main, ["--bench", FBB], "--workers", "python -m kasol.batch"),
    (mc.main, [FBB], "--samples", "python -m kasol.mc"),
    (mc.main, [FBB], "--workers", "python -m kasol.mc"),
    (bench_optimize.main, [], "--trials", "python -m kasol.study.bench_optimize"),
    (bench_optimize.main, [], "--workers", "python -m kasol.study.bench_optimize"),
    (bench_optimize.main, [], "--parallel", "python -m kasol.study.bench_optimize"),
    (bench_optimize.main, [], "--batch", "python -m kasol.study.bench_optimize"),
    (bias_variants.main, [], "--workers", "python -m kasol.study.bias_variants"),
    (characterise.main, [], "--workers", "python -m kasol.study.characterise"),
    (compression.main, [], "--workers", "python -m kasol.study.compression"),
    (crossings_lna.main, [], "--workers", "python -m kasol.study.crossings_lna"),
    (stage1_sweep.main, [], "--workers", "python -m kasol.study.stage1_sweep"),
]

OPTION = re.compile(r'add_argument\("(--(?:workers|trials|samples|count|parallel|batch))"([^)]*)')


class Parsed(Exception):
    pass


@pytest.fixture
def parse_only(monkeypatch):
    """Stop every command right after its arguments parse, so that nothing runs."""
    parse = argparse.ArgumentParser.parse_args

    def stopped(self, *args, **kwargs):
        raise Parsed(parse(self, *args, **kwargs))

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", stopped)


def refused(main, argv, capsys):
    """The exit status and the last line of the error of a command whose arguments are refused."""
    with pytest.raises(SystemExit) as stop:
        main(argv)
    line = capsys.readouterr().err.strip().splitlines()[-1]
    print(f"  {' '.join(argv)}: status {stop.value.code}, {line}")
    return stop.value.code, line


@pytest.mark.parametrize("value", ["0", "-1"])
@pytest.mark.parametrize("main, needed, option, prog", COUNTS,
                         ids=[f"{prog.split()[-1]} {option}" for _, _, option, prog in COUNTS])
def test_a_count_below_one_is_refused(parse_only, capsys, main, needed, option, prog, value):
    code, line = refused(main, needed + [f"{option}={value}"], capsys)
    assert code == 2
    assert line == f"{prog}: error: argument {option}: {value} is below 1; give a whole number of 1 or more"


@pytest.mark.parametrize("main, needed, option, prog", COUNTS[2:3] + COUNTS[8:9],
                         ids=["kasol optimize", "bench_optimize"])
def test_a_count_of_one_is_taken(parse_only, main, needed, option, prog):
    with pytest.raises(Parsed) as stop:
        main(needed + [option, "1"])
    parsed = stop.value.args[0]
    print(f"  {prog} {option} 1 parses: {parsed}")
    assert getattr(parsed, option[2:]) == 1


def test_mc_takes_two_samples_or_more(monkeypatch, capsys):
    monkeypatch.setattr(mc, "load", lambda name: pytest.fail("mc went on past its arguments"))
    code, line = refused(mc.main, [FBB, "--samples", "1"], capsys)
    assert code == 2
    assert line == "python -m kasol.mc: error: argument --samples: 1 is below 2; a sigma takes two samples or more"


@pytest.mark.parametrize("text", ["1.5", "two"])
def test_a_count_that_is_no_whole_number_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError) as error:
        arguments.count(text)
    print(f"  {text!r}: {error.value}")
    assert str(error.value) == f"{text} is not a whole number; give a whole number of 1 or more"


def test_every_count_option_takes_the_shared_type():
    found = set()
    for path in sorted((ROOT / "kasol").rglob("*.py")):
        for option, rest in OPTION.findall(path.read_text()):
            kind = next(iter(re.findall(r"type=([\w.]+)", rest)), "none")
            print(f"  {path.relative_to(ROOT)} {option}: type={kind}")
            assert kind == "arguments.count", f"{path.name} {option}"
            found.add((path.stem, option))
    covered = {(main.__module__.rsplit(".", 1)[-1], option) for main, _, option, _ in COUNTS}
    assert found == covered
