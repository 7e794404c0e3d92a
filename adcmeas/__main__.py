import argparse
import sys

from .codes import CodeFileError, read_codes
from .density import code_density
from .sinefit import fit_sine
from .spectrum import HARMONICS, spectrum

def common_arguments(parser):
    parser.add_argument("codes", help="code file written by ngspice wrdata")
    parser.add_argument("--count", type=int, required=True, help="number of codes the file must hold")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")


def sine_fit_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m adcmeas",
        description="sine fit of a code record; 'density FILE ...' and 'spectrum FILE ...' "
                    "run code density and the spectrum")
    common_arguments(parser)
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    return parser


def density_parser():
    parser = argparse.ArgumentParser(prog="python3 -m adcmeas density",
                                     description="DNL and INL from a ramp record by code density")
    common_arguments(parser)
    return parser


def spectrum_parser():
    parser = argparse.ArgumentParser(prog="python3 -m adcmeas spectrum",
                                     description="SNDR, SFDR and THD of a coherent sine record")
    common_arguments(parser)
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    parser.add_argument("--harmonics", type=int, default=HARMONICS, help="highest harmonic in THD")
    return parser


def sine_fit_figures(codes, args):
    fit = fit_sine(codes, args.fs, args.fin)
    return [
        ("worst_resid_lsb", f"{fit.worst_residual:.4f}"),
        ("rms_resid_lsb", f"{fit.rms_residual:.4f}"),
        ("fit_amplitude_lsb", f"{fit.amplitude:.3f}"),
        ("fit_offset_lsb", f"{fit.offset:.3f}"),
    ]


def density_figures(codes, args):
    density = code_density(codes)
    figures = []
    for name, worst in (("dnl_worst", density.dnl_worst), ("inl_worst", density.inl_worst),
                        ("inl_bestfit_worst", density.inl_bestfit_worst)):
        figures += [
            (f"{name}_lsb", f"{worst.magnitude:.4f}"),
            (f"{name}_signed_lsb", f"{worst.value:.4f}"),
            (f"{name}_code", f"{worst.code}"),
        ]
    figures.append(("missing_codes", f"{density.missing_codes.size}"))
    return figures


def spectrum_figures(codes, args):
    result = spectrum(codes, args.cycles, args.harmonics)
    return [
        ("sndr_db", f"{result.sndr_db:.3f}"),
        ("sfdr_db", f"{result.sfdr_db:.3f}"),
        ("enob", f"{result.enob:.4f}"),
        ("thd_db", f"{result.thd_db:.3f}"),
        ("spur_bin", f"{result.spur_bin}"),
        ("sine_amplitude_lsb", f"{result.amplitude:.3f}"),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # the plain form without a command stays the sine fit that the sine bench calls
    commands = {"density": (density_parser, density_figures), "spectrum": (spectrum_parser, spectrum_figures)}
    if argv and argv[0] in commands:
        parser, measure = commands[argv[0]]
        args = parser().parse_args(argv[1:])
    else:
        args = sine_fit_parser().parse_args(argv)
        measure = sine_fit_figures

    try:
        codes = read_codes(args.codes, args.count)
        figures = measure(codes, args)
    except (CodeFileError, ValueError) as error:
        print(f"adcmeas: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{args.prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
