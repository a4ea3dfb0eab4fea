"""python3 -m measure KIND FILE: print the figures of one bench's data file as 'name = value'."""

import argparse
import sys

from . import BadData, _rows, droop, frame_errors, linearity, read_finals, read_levels, read_trace, settling


def named_files(pairs):
    """(name, path) of each NAME=FILE option."""
    named = []
    for pair in pairs:
        name, separator, path = pair.partition("=")
        if not separator or not name.replace("_", "").isalnum() or not path:
            raise BadData(f"--also {pair}: needs NAME=FILE")
        named.append((name, path))
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("levels", help="lines 'code volts' for codes 0 to 31").add_argument("file")
    frame = kinds.add_parser("frame", help="lines 'row code volts'")
    frame.add_argument("file")
    frame.add_argument("--also", action="append", default=[], metavar="NAME=FILE",
                       help="another frame's file, printed as frame_errors_NAME")
    kinds.add_parser("hold", help="lines 'code written end' for codes 0 and 31").add_argument("file")
    settle = kinds.add_parser("settle", help="wrdata columns 'time cell drive'")
    settle.add_argument("file")
    settle.add_argument("--level", type=float, required=True, help="drive threshold, a fraction of its swing (0.5 is mid-swing)")
    settle.add_argument("--window", type=float, required=True, help="seconds judged after each drive edge")
    settle.add_argument("--finals", required=True, help="file of one line 'low high', the cell's final levels")
    settle.add_argument("--also", action="append", default=[], metavar="NAME=FILE",
                        help="another node's trace on the same drive and finals, printed as NAME_settle_ns")
    args = parser.parse_args(argv)

    try:
        if args.kind == "levels":
            inl, dnl, span = linearity(read_levels(args.file))
            print(f"inl_lsb = {inl:.6g}\ndnl_lsb = {dnl:.6g}\nfull_scale_v = {span:.6g}")
        elif args.kind == "frame":
            figures = [("frame_errors", args.file)]
            figures += [(f"frame_errors_{name}", path) for name, path in named_files(args.also)]
            for figure, path in figures:
                cells = [(row[1], row[2]) for row in _rows(path, 3)]
                print(f"{figure} = {frame_errors(cells)}")
        elif args.kind == "hold":
            rows = {row[0]: row[1:] for row in _rows(args.file, 3)}
            if sorted(rows) != [0, 31] or len(_rows(args.file, 3)) != 2:
                raise BadData(f"{args.file}: needs one line for code 0 and one for code 31")
            worst, step = droop(*rows[0], *rows[31])
            print(f"droop_lsb = {worst:.6g}\nhold_lsb_mv = {step * 1e3:.6g}")
        else:
            finals = read_finals(args.finals)
            lines = []
            for prefix, path in [("", args.file)] + [(f"{name}_", path) for name, path in named_files(args.also)]:
                time, cell, drive = read_trace(path)
                worst, up, down, _ = settling(time, cell, drive, args.level, args.window, finals)
                lines += [f"{prefix}settle_ns = {worst * 1e9:.6g}", f"{prefix}settle_up_ns = {up * 1e9:.6g}",
                          f"{prefix}settle_down_ns = {down * 1e9:.6g}"]
            print("\n".join(lines))
    except BadData as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
