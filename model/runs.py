# the model bench through signoff, and its corner's files for the long records
import os
import subprocess
import tomllib

from andonreset.bench import Corner
from andonreset.spice import SpiceError
from model import parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/andonreset.toml"
LIMITS = "signoff/andonreset.limits.toml"


def corners():
    with open(os.path.join(ROOT, LIMITS), "rb") as f:
        found = {c["name"]: c for c in tomllib.load(f).get("corner", [])}
    if not found:
        raise SpiceError(f"{LIMITS} defines no corner")
    return found


def bench(name, out):
    """signoff sim of the model bench at one corner: its folder, record and printed lines"""
    line = ["signoff", "sim", "-j", "1", "--samples", "0", "--out", out, CONFIG, "model", "--corner", name]
    done = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = done.stdout.decode(errors="replace")
    folder = os.path.join(ROOT, out, "spec", "model", name)
    path = os.path.join(folder, "model.json")
    if not os.path.isfile(path):
        raise SpiceError(f"model bench at {name} left no model.json: " + "; ".join(text.splitlines()[-3:]))
    return folder, parameters.load(path), text, " ".join(line)


def tree():
    """the commit the records come from, and whether the tree differed from it"""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def corner(name, folder, work, header=None):
    """a corner for our own decks, on the header and cells that signoff wrote for the bench"""
    table = corners()[name]
    os.makedirs(work, exist_ok=True)
    environ = dict(os.environ, SIGNOFF_HEADER=header or os.path.join(folder, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"), SIGNOFF_DIR=work,
                   SIGNOFF_VDD=str(table["vdd"]), SIGNOFF_TEMP=str(table["temp"]), SIGNOFF_CORNER=name)
    return Corner(environ)
