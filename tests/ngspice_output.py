import re


def figures(completed):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE)}


def trouble(completed):
    """The lines by which ngspice owns up to a failed command, measure or missing vector."""
    text = completed.stdout + completed.stderr
    return [line for line in text.splitlines()
            if re.search(r"\berror\b|failed!|not available", line, re.IGNORECASE)]


def clean_figures(completed):
    assert completed.returncode == 0, completed.stderr
    assert trouble(completed) == []
    return figures(completed)
