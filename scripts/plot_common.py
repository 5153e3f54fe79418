"""Common steps of the datasheet's plots."""


def save(figure, path, dpi=100):
    """Lay out, write and report one plot."""
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    print(f"plot: wrote {path}", flush=True)
