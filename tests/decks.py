"""Runs one of our KLayout decks for the deck tests."""
import shutil
import subprocess


def run_deck(deck, folder, *definitions):
    """Run a deck in folder with -rd definitions; returns its exit status and its lines of output."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    command = [klayout, "-b", "-r", str(deck)]
    for definition in definitions:
        command += ["-rd", definition]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert lines, "the deck printed nothing, stderr: %s" % result.stderr
    return result.returncode, lines
