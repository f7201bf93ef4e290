# ----------------------------------------------------------------------
# spread.py   output offset spread from the kit's mismatch coefficients
# ----------------------------------------------------------------------
"""Sigma of the filter's output offset over mismatch, estimated from the
kit's Pelgrom coefficients, without a mismatch run.

Two terms are counted:
  OTA1 offset: its input pair's threshold difference, sigma
      sqrt(2) A_VT / sqrt(W L), times the balance gain (output offset per
      volt of OTA1 offset, from the integrator's block bench).
  Switch charge on sn: each NMOS switch with a channel end on sn leaves
      W L Cox dVt on it when it opens (half, with its other end off sn),
      and the length spread dL moves its channel charge W L Cox Vov by
      dL / L. The charges of one period add in power, and the loop
      returns them through C1b.
Left out: the OTA's load and bleed devices, the clock generator's
mismatch (edge skew between a switch and its dummy), capacitor mismatch
and width spread. Taken without a check: half of a through switch's
charge reaches sn, and the overdrive is vdd - agnd - 0.45 V."""

import math
import os
import re
from pathlib import Path

from bakquad import capacitors

EPS_OX = 3.9 * 8.854e-12
ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "circuits" / "integrator.sp"
OTA = ROOT / "circuits" / "ota.sp"


class SpreadError(RuntimeError):
    """A coefficient or a device was not found where it should be."""


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def coefficients(models=None):
    """The kit's mismatch parameters (volt metre, metres) and oxide thicknesses."""
    models = Path(models) if models else kit_models()
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    found = dict((name, float(value)) for name, value in
                 re.findall(r"(?m)^\.param\s+(sg13g2_lv_[np]mos_\w+_mm)\s*=\s*(\S+)", text))
    parm = (models / "sg13g2_moslv_parm.lib").read_text()
    for kind in ("nmos", "pmos"):
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", parm)
        if not match:
            raise SpreadError(f"no toxo for sg13g2_lv_{kind} in the kit's parameter file")
        found[f"{kind}_tox"] = float(match[1])
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "dl"):
            if f"sg13g2_lv_{kind}_{name}_mm" not in found:
                raise SpreadError(f"no sg13g2_lv_{kind}_{name}_mm in the kit's mismatch file")
    return found


def _size(text):
    value = float(re.match(r"[0-9.eE+-]+", text)[0])
    return value * 1e-6 if text.endswith("u") else value


def sn_switches(path=INTEGRATOR):
    """(name, W, L, ends on sn) of each nswitch instance touching sn."""
    out = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+nswitch\s+w=(\S+)\s+l=(\S+)", line)
        if match and "sn" in (match[2], match[3]):
            out.append((match[1], _size(match[4]), _size(match[5]), (match[2], match[3]).count("sn")))
    if not out:
        raise SpreadError(f"no nswitch on sn in {path}")
    return out


def input_pair(path=OTA):
    """W and L of OTA1's input pair (PMOS xm1 and xm2)."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(xm[12])\s+.*sg13_lv_pmos\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            sizes[match[1]] = (_size(match[2]), _size(match[3]))
    if set(sizes) != {"xm1", "xm2"} or sizes["xm1"] != sizes["xm2"]:
        raise SpreadError(f"no matched input pair xm1, xm2 in {path}")
    return sizes["xm1"]


def ota_offset_sigma(kit):
    width, length = input_pair()
    return math.sqrt(2) * kit["sg13g2_lv_pmos_delvto_mm"] / math.sqrt(width * length * 1e12)


def switch_charge_sigma(kit, overdrive):
    """Sigma of the charge that the sn switches leave in a period (C)."""
    cox = EPS_OX / kit["nmos_tox"]
    total = 0.0
    for _, width, length, ends in sn_switches():
        share = 1.0 if ends == 2 else 0.5
        threshold = width * length * cox * kit["sg13g2_lv_nmos_delvto_mm"] / math.sqrt(width * length * 1e12)
        channel = width * length * cox * overdrive * kit["sg13g2_lv_nmos_dl_mm"] / length
        total += (share * threshold) ** 2 + (share * channel) ** 2
    return math.sqrt(total)


def output_sigma(balance, vdd, agnd=0.35, threshold=0.45, kit=None):
    """Sigma of the output offset (V) and its two terms, for a balance gain
    (V/V) and supply; the switches' overdrive is vdd - agnd - threshold."""
    kit = kit or coefficients()
    ota = abs(balance) * ota_offset_sigma(kit)
    switches = switch_charge_sigma(kit, vdd - agnd - threshold) / capacitors.farads("C1b")
    return math.hypot(ota, switches), ota, switches
