"""Where the kit lies on this machine, and the kit files we read (never copy)."""
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TECH = KIT / "libs.tech"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"

DRC_RULES_JSON = TECH / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RUN_DRC = TECH / "klayout/tech/drc/run_drc.py"
RUN_LVS = TECH / "klayout/tech/lvs/run_lvs.py"
MAGICRC = TECH / "magic/ihp-sg13g2.magicrc"
NETGEN_SETUP = TECH / "netgen/ihp-sg13g2_setup.tcl"
SPICEINIT = TECH / "ngspice/.spiceinit"
NGSPICE_MODELS = TECH / "ngspice/models"

TECH_LEF = STDCELL / "lef/sg13g2_tech.lef"
KIT_LEF = STDCELL / "lef/sg13g2_stdcell.lef"
KIT_GDS = STDCELL / "gds/sg13g2_stdcell.gds"
KIT_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
KIT_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
KIT_VERILOG = STDCELL / "verilog/sg13g2_stdcell.v"
KIT_LIB = {
    "typ": STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": STDCELL / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The kit's scripts run under the EDA Python that has klayout, pandas, docopt.
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
