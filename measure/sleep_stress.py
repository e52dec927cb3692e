from .report import run
from .sleep import figures

if __name__ == "__main__":
    raise SystemExit(run("sleep.raw", figures, with_stress=True))
