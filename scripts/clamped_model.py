#!/usr/bin/env python3
"""Kit BSIM-CMG rebuilt with a Newton step clamp"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

# The clamp passes the first load of a transient through unlimited. ngspice's OSDI loader
# keeps that load's charges as the charges at time zero, and the clamp's old value there
# is a stale state slot (zero), so a clamped first load put a charge step on every node.
CLAMP = """
    analog function real stepclamp;
        input vnew, vold, vstep;
        real vnew, vold, vstep;
        begin
            if (analysis("ic"))
                stepclamp = vnew;
            else if (vnew > vold + vstep)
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
    print(f"built {target / 'bsimcmg.osdi'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
