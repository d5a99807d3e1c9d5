"""Generate the one rule table the generator reads: kit rule values + kit layer map.

Reads the DRC deck's rule_decks/sg13g2_tech_default.json (the same file the kit's
run_drc.py reads) and the kit's sg13g2.lyp, keeps the keys listed in kit/rule_keys.txt
and writes them as JSON. `--override KEY=VALUE` exists only for the mutation test that
proves the kit DRC catches a lowered entry.
"""
import argparse
import json
import os
import re
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
LAYER_NAMES = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
               "NWell", "ThickGateOx", "pSD", "TEXT", "EmWind", "TRANS")
PURPOSES = ("drawing", "pin", "text", "label")


def kit_tech_dir():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.environ.get("KLAYOUT_PATH",
                          os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")) + "/tech"


def read_keys(path):
    keys = []
    with open(path) as fh:
        for line in fh:
            line = line.split("#", 1)[0].strip()
            if line:
                keys.append(line)
    return keys


def read_layers(lyp):
    text = open(lyp).read()
    layers = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        base, _, purpose = name.partition(".")
        if base in LAYER_NAMES and purpose in PURPOSES:
            layers[name] = [int(v) for v in src.split("/")]
    return layers


def read_deck_values(deck_path):
    """Rule values the kit writes only into a deck's output messages ('... = 1.21')."""
    text = open(deck_path).read()
    return {name: float(v) for name, v in
            re.findall(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)}


def build(json_path, lyp_path, keys, overrides, deck_path=None):
    try:
        with open(json_path) as fh:
            kit = json.load(fh)["drc_rules"]
    except (OSError, ValueError, KeyError) as exc:
        sys.exit(f"{json_path}: cannot read kit rule table: {exc}")
    deck_keys = [k[5:] for k in keys if k.startswith("deck:")]
    keys = [k for k in keys if not k.startswith("deck:")]
    missing = [k for k in keys if k not in kit]
    if missing:
        sys.exit(f"{json_path}: kit table lacks rule(s) {', '.join(missing)} named in kit/rule_keys.txt")
    rules = {k: kit[k] for k in keys}
    if deck_keys:
        deck = read_deck_values(deck_path)
        lost = [k for k in deck_keys if k not in deck]
        if lost:
            sys.exit(f"{deck_path}: no value found for {', '.join(lost)}")
        rules.update({k: deck[k] for k in deck_keys})
    for key, value in overrides.items():
        if key not in rules:
            sys.exit(f"--override {key}: not a rule the generator uses")
        rules[key] = value
    layers = read_layers(lyp_path)
    need = [f"{n}.drawing" for n in LAYER_NAMES if n != "TEXT"]
    lost = [n for n in need if n not in layers]
    if lost:
        sys.exit(f"{lyp_path}: layer(s) {', '.join(lost)} not found")
    return {"source": {"rules": json_path, "deck": deck_path, "layers": lyp_path, "overrides": overrides},
            "rules": rules, "layers": layers}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", required=True)
    ap.add_argument("--kit-json", default=os.path.join(kit_tech_dir(), "drc", "rule_decks",
                                                        "sg13g2_tech_default.json"))
    ap.add_argument("--deck", default=os.path.join(kit_tech_dir(), "drc", "rule_decks",
                                                    "sg13g2_maximal.drc"))
    ap.add_argument("--lyp", default=os.path.join(kit_tech_dir(), "sg13g2.lyp"))
    ap.add_argument("--keys", default=os.path.join(HERE, "rule_keys.txt"))
    ap.add_argument("--override", action="append", default=[], metavar="KEY=VALUE")
    a = ap.parse_args(argv)
    overrides = {}
    for item in a.override:
        k, _, v = item.partition("=")
        overrides[k] = float(v)
    table = build(a.kit_json, a.lyp, read_keys(a.keys), overrides, a.deck)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(a.out)))
    with os.fdopen(fd, "w") as fh:
        json.dump(table, fh, indent=1, sort_keys=True)
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()
