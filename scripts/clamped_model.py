#!/usr/bin/env python3
"""Build the kit's BSIM-CMG with a Newton step clamp, outside the repository

The kit's compiled BSIM-CMG has no Newton limiting. This script copies the kit's
Verilog-A into a build folder, adds a 0.3 V clamp ($limit) on the per-iteration
change of V(gi,si) and V(di,si), and compiles it with openvaf. Limiting changes
only the Newton iterates, never a converged solution. Point LEDVERN_OSDI at the
result to run a bench with it; sign-off keeps the kit's build.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

CLAMP = """
    analog function real stepclamp;
        input vnew, vold, vstep;
        real vnew, vold, vstep;
        begin
            if (vnew > vold + vstep)
                stepclamp = vold + vstep;
            else if (vnew < vold - vstep)
                stepclamp = vold - vstep;
            else
                stepclamp = vnew;
        end
    endfunction
"""
TERMINALS = ["    vgs_noswap = devsign * V(gi, si);\n", "    vds_noswap = devsign * V(di, si);\n",
             "    vgd_noswap = devsign * V(gi, di);\n"]
CLAMPED = ["    vgs_noswap = devsign * $limit(V(gi, si), stepclamp, 0.3);\n",
           "    vds_noswap = devsign * $limit(V(di, si), stepclamp, 0.3);\n",
           "    vgd_noswap = vgs_noswap - vds_noswap;\n"]


def main():
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "bsimcmg"
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model").resolve()
    if not (source / "bsimcmg.va").is_file():
        raise SystemExit(f"FAIL: {source / 'bsimcmg.va'} is missing")
    target.mkdir(parents=True, exist_ok=True)
    for path in source.iterdir():
        shutil.copy(path, target / path.name)

    # add the clamp function ahead of the parameters
    top = (target / "bsimcmg.va").read_text()
    anchor = '    `include "bsimcmg_parameters.include"\n'
    if top.count(anchor) != 1:
        raise SystemExit("FAIL: the parameter include of bsimcmg.va was not found once")
    (target / "bsimcmg.va").write_text(top.replace(anchor, CLAMP + anchor))

    # limit the terminal voltages
    body = (target / "bsimcmg_body.include").read_text()
    for old, new in zip(TERMINALS, CLAMPED):
        if body.count(old) != 1:
            raise SystemExit(f"FAIL: {old.strip()} was not found once")
        body = body.replace(old, new)
    (target / "bsimcmg_body.include").write_text(body)

    print(f"compiling {target / 'bsimcmg.va'}", flush=True)
    result = subprocess.run(["openvaf", "bsimcmg.va", "-o", "bsimcmg.osdi"], cwd=target,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (target / "bsimcmg.osdi").is_file():
        raise SystemExit(f"FAIL: openvaf: {result.stderr[-400:]}")
    print(f"LEDVERN_OSDI={target / 'bsimcmg.osdi'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
