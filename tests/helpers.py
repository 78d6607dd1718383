"""Shared test helpers"""

import numpy as np


def write_table(path, data, names):
    """Write columns as a wrdata table with a header line, as the benches do."""
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def run_post(module, folder, monkeypatch, capsys):
    """Run a bench's post step on a folder and return its printed figures."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert module.main() == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
