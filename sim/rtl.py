import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def icp_table(path=ROOT / "rtl" / "pll_ctrl.sv"):
    """The pump code of each band as pll_ctrl's ICP_TABLE default gives it, band 0 first."""
    match = re.search(r"ICP_TABLE\s*=\s*\{([^}]*)\}", path.read_text())
    if match is None:
        raise RuntimeError(f"no ICP_TABLE default in {path}")
    fields = [field.strip() for field in match.group(1).split(",")]
    repeat = re.fullmatch(r"(\d+)\s*\{\s*3'd(\d)\s*", fields[0]) if len(fields) == 1 else None
    if repeat:
        return [int(repeat.group(2))] * int(repeat.group(1))
    codes = [int(re.fullmatch(r"3'd(\d)", field).group(1)) for field in fields]
    if len(codes) != 16:
        raise RuntimeError(f"ICP_TABLE in {path} has {len(codes)} entries")
    return codes[::-1]
