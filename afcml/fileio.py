"""Outputs are written whole or not at all: a temporary file beside the target, then a rename."""
import os
from pathlib import Path


def write_atomic(path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def run_to_json(module: str, run, args, errors: tuple, summary) -> int:
    """res = run(args) written to args.out and summary(res) printed: exit status 0; on one of
    errors the message (stderr) and a record of it (the out file) instead: exit status 2."""
    import json
    import sys
    try:
        res = run(args)
    except errors as e:
        print(f"afcml.{module}: error: {e}", file=sys.stderr)
        write_atomic(args.out, json.dumps({"run": module, "error": str(e)}, indent=1))
        return 2
    write_atomic(args.out, json.dumps(res, indent=1))
    print(f"afcml.{module}: {summary(res)} -> {args.out}")
    return 0
