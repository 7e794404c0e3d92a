import argparse
import sys

from .codes import CodeFileError, read_codes
from .sinefit import fit_sine


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adcmeas", description="sine fit of a code record")
    parser.add_argument("codes", help="code file written by ngspice wrdata")
    parser.add_argument("--count", type=int, required=True, help="number of codes the file must hold")
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.codes, args.count)
        fit = fit_sine(codes, args.fs, args.fin)
    except (CodeFileError, ValueError) as error:
        print(f"adcmeas: {error}", file=sys.stderr)
        return 1

    print(f"{args.prefix}worst_resid_lsb = {fit.worst_residual:.4f}")
    print(f"{args.prefix}rms_resid_lsb = {fit.rms_residual:.4f}")
    print(f"{args.prefix}fit_amplitude_lsb = {fit.amplitude:.3f}")
    print(f"{args.prefix}fit_offset_lsb = {fit.offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
