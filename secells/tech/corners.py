"""PVT corners, named as the kit's Liberty files name them."""
from dataclasses import dataclass
from pathlib import Path

from secells.paths import LIB_DIR


@dataclass(frozen=True)
class Corner:
    name: str        # short key: typ, slow, fast
    mos: str         # section of cornerMOSlv.lib
    vdd: float       # V
    temp: float      # C
    lib_suffix: str  # as in sg13g2_stdcell_<suffix>.lib

    @property
    def liberty_name(self) -> str:
        return f"secells_{self.lib_suffix}"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}


def lib_path(corner: str, out_dir: Path | None = None) -> Path:
    """lib/secells_<corner>.lib (or the same name under out_dir)."""
    return Path(out_dir or LIB_DIR) / f"{CORNERS[corner].liberty_name}.lib"
