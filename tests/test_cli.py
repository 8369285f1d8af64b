# The desta command

import dataclasses
import subprocess
import sys

import pytest

from desta.cli import ALONE


def desta(tmp_path, *words):
    print(f"desta {' '.join(words)}")
    return subprocess.run([sys.executable, "-m", "desta.cli", *words], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


def design(tmp_path, text: str) -> str:
    path = tmp_path / "design.toml"
    path.write_text(text)
    return str(path)


def test_example_command(tmp_path):
    result = desta(tmp_path, "prim", "xpair", "--w", "24u", "--l", "0.13u", "--nf", "12", "--guard", "ring",
                   "-o", "build/xpair")
    assert result.returncode == 0, result.stderr
    for suffix in ("spice", "gds", "lef"):
        path = tmp_path / "build" / "xpair" / f"xpair.{suffix}"
        assert path.is_file() and path.stat().st_size > 0, path
        assert f"wrote build/xpair/xpair.{suffix}" in result.stdout
    assert ".subckt xpair_w24_l0p13_nf12_d1_ring da db sa sb vss" in (tmp_path / "build/xpair/xpair.spice").read_text()


def test_varactor_command(tmp_path):
    result = desta(tmp_path, "prim", "varactor", "--w", "60u", "--l", "0.3u", "--nf", "12", "-o", "build/varactor")
    assert result.returncode == 0, result.stderr
    for suffix in ("spice", "gds", "lef"):
        assert (tmp_path / "build" / "varactor" / f"varactor.{suffix}").is_file()
        assert f"wrote build/varactor/varactor.{suffix}" in result.stdout


def test_default_folder_takes_cell_name(tmp_path):
    result = desta(tmp_path, "prim", "rppd", "--r", "5k", "--w", "1u")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "rppd_w1_l9p46_s2_ring" / "rppd_w1_l9p46_s2_ring.lef").is_file()


@pytest.mark.parametrize("kind, words", [
    pytest.param("xpair", ["--w", "24u", "--nf", "12"], id="xpair"),
    pytest.param("dpair", ["--w", "16u", "--nf", "8"], id="dpair"),
    pytest.param("mirror", ["--w", "5u", "--output", "8"], id="mirror"),
    pytest.param("cmim", ["--w", "3.6u", "--l", "3.6u", "--sw_w", "30u", "--sw_nf", "8"], id="cmim"),
    pytest.param("varactor", ["--w", "60u", "--nf", "12"], id="varactor"),
    pytest.param("rppd", ["--r", "5k", "--w", "1u"], id="rppd"),
    pytest.param("inductor", ["--w", "6u", "--s", "2.1u", "--d", "60u", "--turns", "2"], id="inductor"),
])
def test_guard_none_refused_alone(tmp_path, kind, words):
    result = desta(tmp_path, "prim", kind, *words, "--guard", "none")
    print(result.stderr)
    assert result.returncode == 2
    assert "field 'guard'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_lone_guard_ring_refused(tmp_path):
    result = desta(tmp_path, "prim", "guard", "--width", "5u", "--height", "5u")
    print(result.stderr)
    assert result.returncode == 2
    assert "invalid choice: 'guard'" in result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("words, field", [
    pytest.param(["--w", "24q"], "w", id="w-24q"),
    pytest.param(["--w", "24u", "--guard", "moat"], "guard", id="guard-moat"),
    pytest.param(["--w", "24u", "--nf", "10"], "nf", id="nf-10"),
    pytest.param(["--w", "24u", "--nf", "12.5"], "nf", id="nf-12.5"),
    pytest.param(["--w", "24u", "--l", "0.12u"], "l", id="l-0.12u"),
    pytest.param(["--w=-24u"], "w", id="w-negative"),
])
def test_bad_value_exits_2(tmp_path, words, field):
    result = desta(tmp_path, "prim", "xpair", *words)
    assert result.returncode == 2, result.stderr
    assert f"field '{field}'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_missing_w_exits_2(tmp_path):
    result = desta(tmp_path, "prim", "xpair", "--nf", "12")
    assert result.returncode == 2
    assert "--w" in result.stderr
    assert "Traceback" not in result.stderr


def test_garbled_value_named_before_missing_field(tmp_path):
    result = desta(tmp_path, "prim", "xpair", "--nf", "1x")
    assert result.returncode == 2
    assert "field 'nf'" in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_option_exits_2(tmp_path):
    result = desta(tmp_path, "prim", "xpair", "--w", "24u", "--width", "3u")
    assert result.returncode == 2


def test_no_command_exits_2(tmp_path):
    assert desta(tmp_path).returncode == 2
    assert desta(tmp_path, "prim").returncode == 2


@pytest.mark.parametrize("words", [["--help"], ["prim", "--help"]])
def test_help_lists_every_option(tmp_path, words):
    result = desta(tmp_path, *words)
    assert result.returncode == 0, result.stderr
    assert "checked inside that\nblock, not alone" in result.stdout
    for kind, cls in ALONE.items():
        assert kind in result.stdout
        for item in dataclasses.fields(cls):
            assert f"--{item.name}" in result.stdout, f"{kind} --{item.name}"
    assert "from" in result.stdout


def test_batch(tmp_path):
    path = design(tmp_path, '[[prim]]\nkind = "varactor"\nw = "60u"\nl = "0.3u"\nnf = 12\n'
                            '[[prim]]\nkind = "rppd"\nw = 1e-6\nr = "5k"\n')
    result = desta(tmp_path, "prim", "from", path, "-o", "out")
    assert result.returncode == 0, result.stderr
    for name in ("varactor_w60_l0p3_nf12_ring", "rppd_w1_l9p46_s2_ring"):
        for suffix in ("spice", "gds", "lef", "json"):
            assert (tmp_path / "out" / f"{name}.{suffix}").is_file()


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "not found", id="missing"),
    pytest.param('[[prim]\nkind = "xpair"\n', "design.toml", id="garbled"),
    pytest.param("", "no [[prim]]", id="empty"),
    pytest.param('[[prim]]\nw = "24u"\n', "no kind", id="no-kind"),
    pytest.param('[[prim]]\nkind = "nokit"\nw = "24u"\n', "unknown primitive 'nokit'", id="unknown-kind"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = "24u"\nwidth = "1u"\n', "unknown field", id="unknown-field"),
    pytest.param('[[prim]]\nkind = "xpair"\nnf = 12\n', "--w", id="missing-field"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = "24q"\n', "field 'w'", id="garbled-value"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = "24u"\nnf = 12.0\n', "field 'nf'", id="float-for-int"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = "24u"\nnf = true\n', "field 'nf'", id="bool-for-int"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = inf\nnf = 12\n', "field 'w'", id="infinite"),
    pytest.param('[[prim]]\nkind = "xpair"\nw = "24u"\nnf = 12\nguard = "none"\n', "field 'guard'", id="guard-none"),
    pytest.param('[[prim]]\nkind = "guard"\nwidth = "5u"\nheight = "5u"\n', "lone guard ring", id="lone-ring"),
])
def test_batch_bad_design_exits_2(tmp_path, text, message):
    path = str(tmp_path / "design.toml") if text is None else design(tmp_path, text)
    result = desta(tmp_path, "prim", "from", path, "-o", "out")
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert "Traceback" not in result.stderr
