"""Figure set-up shared by the datasheet plots."""

import argparse
import sys
import textwrap


def refuse(script, message):
    print(f"{script}: {message}", file=sys.stderr)
    return 1


def labelled_path(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=PATH, got {text!r}")
    return label, path


def new_axes(height=3.0):
    # Imported here, because the layout plot runs in the kit's Python, which has no matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6, height), dpi=100)


def save(figure, axes, path, xlabel, ylabel, title, legend=None, columns=1, source=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize="medium")
    if legend:
        axes.legend(loc=legend, fontsize="small", ncol=columns)
    axes.grid(True, alpha=0.3)
    if source:
        lines = textwrap.wrap(source, 100)
        figure.text(0.01, 0.01, "\n".join(lines), fontsize="x-small", color="0.4")
        figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path, metadata={"Source": source} if source else None)
