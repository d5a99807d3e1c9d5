"""Run the IHP SG13G2 kit LVS on one cell against its hand-written CDL and read the verdict honestly.

    python -m afcml.lvs --gds X.gds --cdl X.cdl --top CELL --run-dir DIR --report OUT.json

Runs `run_lvs.py --layout=X.gds --netlist=X.cdl --topcell=CELL --run_dir=DIR` under the kit's
Python. run_lvs.py exits 0 even when the netlists differ, and its KLayout log (DIR/<gds>.log) is
appended to on every run in the same directory while its summary looks for the PASS line first, so
a stale PASS survives a later FAIL. This wrapper therefore deletes the previous run's outputs first
and requires all of these for match=true:
  - the fresh KLayout log says "Congratulations! Netlists match." and not "Netlists don't match";
  - the .lvsdb cross-reference (read with klayout.db.LayoutVsSchematic under the kit's Python)
    has every circuit pair Match/MatchWithWarning, no unpaired or mismatched net, device or pin;
  - the .lvsdb comparison log holds no error entry (e.g. "Port mismatch" from flag_missing_ports).

Exit status: 0 match, 1 mismatch (or the sources disagree), 2 missing output / tool failure.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

KIT_PYTHON = "/opt/eda/bin/python"

GOOD = ("Match", "MatchWithWarning")


# ----------------------------------------------------------------------------------------------
# Part run under the kit's Python (klayout.db available there). Keep it free of afcml imports.
# ----------------------------------------------------------------------------------------------
def _status_name(st):
    s = str(st)
    return s.split(".")[-1].split(" ")[0]


def _flat_devices(circuit, counts, mult=1, depth=0):
    """Count devices per class (and total W for MOS) through the subcircuit hierarchy."""
    if depth > 50:
        return
    for d in circuit.each_device():
        cls = d.device_class().name
        e = counts.setdefault(cls, {"count": 0})
        e["count"] += mult
        names = {p.name for p in d.device_class().parameter_definitions()}
        if {"W", "L"} <= names:
            e["W_total_um"] = round(e.get("W_total_um", 0.0) + mult * d.parameter("W"), 6)
            e.setdefault("L_um", [])
            lval = round(d.parameter("L"), 6)
            if lval not in e["L_um"]:
                e["L_um"].append(lval)
    for sc in circuit.each_subcircuit():
        ref = sc.circuit_ref()
        if ref is not None:
            _flat_devices(ref, counts, mult, depth + 1)


def _top_ports(x, top):
    """Each schematic top port and the names of the layout net it was paired with. A flat
    layout's net carries every label on it, joined by commas ("A,A1": the cell pin A and
    the block pin A1), so a port is found when its name is one of them."""
    ports = []
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None or a.name != top:
            continue
        names = {b.net_for_pin(p).name.upper() for p in b.each_pin() if b.net_for_pin(p)}
        for np_ in x.each_net_pair(cp):
            lay, sch = np_.first(), np_.second()
            if sch is None or sch.name.upper() not in names or sch.name.endswith("!"):
                continue
            labels = lay.name.upper().split(",") if lay is not None and lay.name else []
            ports.append({"port": sch.name, "layout": lay.name if lay else None,
                          "ok": sch.name.upper() in labels})
        found = {p["port"].upper() for p in ports}
        ports += [{"port": n, "layout": None, "ok": False} for n in sorted(names - found)
                  if not n.endswith("!")]
    return ports


def _parse_lvsdb(path, top):
    import klayout.db as db  # noqa: only under the kit's Python

    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    out = {"circuits": [], "unmatched": {"nets": [], "devices": [], "pins": [], "circuits": []},
           "devices": {"layout": {}, "schematic": {}}, "nets": {"layout": None, "schematic": None},
           "pins": {"layout": [], "schematic": []}}
    lay, ref = lvs.netlist(), lvs.reference
    ltop = lay.circuit_by_name(top) if lay else None
    rtop = None
    if ref is not None:
        rtop = ref.circuit_by_name(top) or ref.circuit_by_name(top.upper())
    if ltop is not None:
        _flat_devices(ltop, out["devices"]["layout"])
        out["nets"]["layout"] = sum(1 for _ in ltop.each_net())
        out["pins"]["layout"] = sorted(p.name() for p in ltop.each_pin())
    if rtop is not None:
        _flat_devices(rtop, out["devices"]["schematic"])
        out["nets"]["schematic"] = sum(1 for _ in rtop.each_net())
        out["pins"]["schematic"] = sorted(p.name() for p in rtop.each_pin())
    x = lvs.xref()
    if x is None:
        out["xref"] = False
        return out
    out["ports"] = _top_ports(x, top)
    out["xref"] = True

    def nm(o, attr="name"):
        if o is None:
            return None
        v = getattr(o, "expanded_name", None)
        if attr == "name" and v is not None:
            return v()
        v = getattr(o, "name")
        return v() if callable(v) else v

    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        st = _status_name(cp.status())
        out["circuits"].append({"layout": a.name if a else None, "schematic": b.name if b else None,
                                "status": st})
        if st not in GOOD or a is None or b is None:
            out["unmatched"]["circuits"].append({"layout": a.name if a else None,
                                                 "schematic": b.name if b else None, "status": st})
        for np_ in x.each_net_pair(cp):
            f, s, st = np_.first(), np_.second(), _status_name(np_.status())
            if f is None or s is None or st not in GOOD:
                out["unmatched"]["nets"].append({"layout": nm(f), "schematic": nm(s), "status": st})
        for dp in x.each_device_pair(cp):
            f, s, st = dp.first(), dp.second(), _status_name(dp.status())
            if f is None or s is None or st not in GOOD:
                cls = (f or s).device_class().name
                out["unmatched"]["devices"].append({"layout": nm(f), "schematic": nm(s),
                                                    "class": cls, "status": st})
        for pp in x.each_pin_pair(cp):
            f, s, st = pp.first(), pp.second(), _status_name(pp.status())
            if f is None or s is None or st not in GOOD:
                out["unmatched"]["pins"].append({"layout": f.name() if f else None,
                                                 "schematic": s.name() if s else None, "status": st})
    return out


# ----------------------------------------------------------------------------------------------
# Part run in the project Python.
# ----------------------------------------------------------------------------------------------


_LOG_ENTRY = re.compile(r"M\(([EWI])\s+B\('((?:\\.|[^'\\])*)'\)\)")


def lvsdb_log_entries(text):
    """Comparison log entries stored in the .lvsdb text (not exposed by the Python API)."""
    return [{"severity": {"E": "error", "W": "warning", "I": "info"}[m.group(1)],
             "message": m.group(2).replace("\\'", "'")} for m in _LOG_ENTRY.finditer(text)]


def _clear_stale(run_dir, stem):
    for name in (f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir", "afcml_lvs_stdout.log"):
        p = run_dir / name
        if p.exists():
            p.unlink()
    for p in run_dir.glob("lvs_run_*.log"):
        p.unlink()


def run_lvs(gds, cdl, top, run_dir, extra=(), port_labels=False):
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    stem = gds.name.split(".")[0]  # the kit names outputs after basename.split(".")[0]
    rep = {"cell": top, "gds": str(gds), "cdl": str(cdl), "match": False, "status": "error",
           "devices": {"layout": {}, "schematic": {}}, "nets": {}, "pins": {},
           "unmatched": {}, "log_entries": [], "runtime": None}
    for p in (gds, cdl):
        if not p.is_file():
            rep["message"] = f"missing input {p}"
            return rep, 2
    run_dir.mkdir(parents=True, exist_ok=True)
    _clear_stale(run_dir, stem)
    from afcml.kitenv import kit_env   # here: this file also runs under the kit's Python
    env = kit_env()
    script = Path(env["KLAYOUT_PATH"]) / "tech" / "lvs" / "run_lvs.py"
    cmd = [KIT_PYTHON, str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", *extra]
    rep["command"] = " ".join(cmd)
    t0 = time.time()
    proc = subprocess.run(cmd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rc, out = proc.returncode, proc.stdout
    rep["runtime"] = round(time.time() - t0, 2)
    rep["kit_exit_code"] = rc
    (run_dir / "afcml_lvs_stdout.log").write_text(out or "")

    log_p, db_p, cir_p = run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"
    rep["lvsdb"] = str(db_p) if db_p.is_file() else None
    rep["extracted_netlist"] = str(cir_p) if cir_p.is_file() else None
    if not log_p.is_file() or not db_p.is_file():
        rep["message"] = "no KLayout log or .lvsdb produced; see afcml_lvs_stdout.log"
        return rep, 2
    log = log_p.read_text(errors="replace")
    n_pass = log.count("Congratulations! Netlists match.")
    n_fail = log.count("Netlists don't match")
    log_verdict = "pass" if (n_pass == 1 and n_fail == 0) else ("fail" if n_fail else "unknown")
    rep["log_verdict"] = log_verdict

    # Cross-reference under the kit's Python.
    try:
        pr = subprocess.run([KIT_PYTHON, str(Path(__file__).resolve()), "--_parse-lvsdb", str(db_p),
                             "--top", top], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
        parsed = json.loads(pr.stdout) if pr.returncode == 0 else None
    except json.JSONDecodeError:
        parsed = None
    if parsed is None:
        rep["message"] = "could not read the .lvsdb with klayout.db"
        return rep, 2
    for k in ("devices", "nets", "pins", "unmatched", "circuits"):
        rep[k] = parsed.get(k)
    rep["log_entries"] = lvsdb_log_entries(db_p.read_text(errors="replace"))

    # port_labels (a flat routed block, kit run with --ignore_top_ports_mismatch): its layout
    # nets carry the cells' labels too, so the kit's by-name port check cannot pair them; every
    # schematic port must instead be paired with a layout net that carries the port's label.
    strict = [k for k in parsed["unmatched"] if not (port_labels and k == "pins")]
    xref_ok = bool(parsed.get("xref")) and bool(parsed["circuits"]) and not any(
        parsed["unmatched"][k] for k in strict)
    log_err = any(e["severity"] == "error" for e in rep["log_entries"])
    verdicts = {"klayout_log": log_verdict == "pass", "xref": xref_ok, "lvsdb_log": not log_err,
                "kit_exit_code": rc == 0}
    if port_labels:
        rep["ports"] = parsed.get("ports") or []
        verdicts["port_labels"] = bool(rep["ports"]) and all(p["ok"] for p in rep["ports"])
    rep["checks"] = verdicts
    rep["match"] = all(verdicts.values())
    if rep["match"]:
        rep["status"] = "pass"
        return rep, 0
    if log_verdict == "pass" or xref_ok and not log_err:
        rep["status"] = "inconsistent"
        rep["message"] = "the kit's log, the cross-reference and the lvsdb log disagree: " + \
            json.dumps(verdicts)
    else:
        rep["status"] = "fail"
    return rep, 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--_parse-lvsdb":
        ap = argparse.ArgumentParser()
        ap.add_argument("--_parse-lvsdb", dest="db")
        ap.add_argument("--top", required=True)
        a = ap.parse_args(argv)
        print(json.dumps(_parse_lvsdb(a.db, a.top)))
        return 0
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--run-mode", choices=("flat", "deep"), help="the kit's --run_mode")
    ap.add_argument("--implicit-nets", help="the kit's --implicit_nets (label names joined)")
    ap.add_argument("--port-labels", action="store_true",
                    help="flat block: ports checked by label on the paired net (see run_lvs)")
    a = ap.parse_args(argv)
    extra = [f"--run_mode={a.run_mode}"] * bool(a.run_mode) + \
        [f"--implicit_nets={a.implicit_nets}"] * bool(a.implicit_nets) + \
        ["--ignore_top_ports_mismatch"] * a.port_labels
    rep, code = run_lvs(a.gds, a.cdl, a.top, a.run_dir, extra, a.port_labels)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(json.dumps(rep, indent=2) + "\n")
    msg = f"LVS {a.top}: {rep['status']} match={rep['match']}"
    um = rep.get("unmatched") or {}
    n_um = sum(len(v) for v in um.values()) if um else 0
    if n_um:
        msg += f" unmatched={n_um}"
    errs = [e["message"] for e in rep.get("log_entries", []) if e["severity"] == "error"]
    if errs:
        msg += " | " + "; ".join(errs[:4])
    if rep.get("message"):
        msg += f" ({rep['message']})"
    print(msg, f"[{rep['runtime']} s]", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
