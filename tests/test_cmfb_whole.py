"""The cmfb_whole bench carries a copy of the top level with VCMC split; it must stay tidmul."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(text, name):
    """Device and comment lines of subcircuit NAME, ports and probe left out."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    kept = []
    for line in lines[start + 1:end]:
        if not line.strip() or line.startswith("+"):
            continue
        kept.append(line.rstrip())
    return kept


def split_copy():
    return body((ROOT / "benches/cmfb_whole.sp").read_text(), "tidmul_cmbreak")


def test_copy_differs_only_at_the_break():
    top = body((ROOT / "circuits/tidmul.sp").read_text(), "tidmul")
    copy = split_copy()
    probe = [line for line in copy if line.split()[0].lower() in ("vprobe", "iprobe")]
    assert len(probe) == 2
    assert any(line.startswith("* Tian probe") for line in copy)
    rest = [line for line in copy if line not in probe and not line.startswith("* Tian probe")]
    assert len(rest) == len(top)
    changed = [(a, b) for a, b in zip(top, rest) if a != b]
    assert changed == [(
        "xcmfb VDD VSS OUTP OUTN VCMREF VCMC TM VBP VBN cmfb",
        "xcmfb VDD VSS OUTP OUTN VCMREF VCMCDRV TM VBP VBN cmfb",
    )]


def test_ports_match_the_top_level():
    def ports(text, name):
        lines = text.splitlines()
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
        words = lines[start].split()[2:]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            words += line[1:].split()
        return words

    assert ports((ROOT / "circuits/tidmul.sp").read_text(), "tidmul") == \
        ports((ROOT / "benches/cmfb_whole.sp").read_text(), "tidmul_cmbreak")


def test_probe_sits_between_the_cmfb_output_and_the_load_gates():
    copy = split_copy()
    vprobe = next(line.split() for line in copy if line.lower().startswith("vprobe"))
    iprobe = next(line.split() for line in copy if line.lower().startswith("iprobe"))
    assert vprobe[1:3] == ["VCMC", "VCMCDRV"]
    assert iprobe[2] == "VCMC"
    gm_lines = [line.split() for line in copy if line.startswith(("xgmi", "xgmf"))]
    assert all("VCMC" in words and "VCMCDRV" not in words for words in gm_lines)
