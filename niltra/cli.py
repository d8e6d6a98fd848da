import argparse
import sys

from niltra import netlist, sizing


def command_render(args):
    point = sizing.load(args.sizing)
    for path in netlist.write_cells(point, args.out):
        print(f"wrote {path}")


def command_devices(args):
    from niltra.layout import devices, tech
    point = sizing.load(args.sizing)
    devices.write(point, tech.load(), args.out)
    print(f"wrote {args.out}")


def command_layout(args):
    from niltra.layout import export, sr_cell, tech
    point = sizing.load(args.sizing)
    technology = tech.load(templates_file=args.templates)
    design = sr_cell.build(technology, point)
    box = export.export(design, technology, args.devices, args.out)
    print(f"wrote {args.out} ({box.width() / 1000:.2f} x {box.height() / 1000:.2f} um)")


def command_triode(args):
    from niltra import spice, triode
    point = sizing.load(args.sizing)
    text, rows = triode.report(point, spice.corners(), args.ripple, args.vsat)
    print(text)
    if not all(row.ok for row in rows):
        raise triode.TriodeError("lock headroom is short at " +
                                 ", ".join(row.corner.name for row in rows if not row.ok))


def command_hbt(args):
    from niltra import hbt
    text, failures = hbt.main_table(args)
    print(text)
    if failures:
        raise hbt.HbtError("; ".join(failures))


def command_predict(args):
    from niltra import spice, tia
    point = sizing.load(args.sizing)
    text, rows, failures = tia.report(point, spice.corners())
    print(text)
    if failures:
        raise tia.TiaError("; ".join(failures))


def command_size(args):
    from niltra import spice, tia
    text, rows = tia.size_report(args.sizing, args.out, spice.corners())
    print(text)


def command_compare(args):
    from niltra import compare
    point = sizing.load(args.sizing)
    values = args.values or compare.SIGNOFF_VALUES
    config = args.config or compare.SIGNOFF_CONFIG
    if args.lock:
        rows, _ = compare.lock_compare(point, values=values, config=config)
        print(compare.lock_text(point, rows))
        return
    if args.block:
        rows, locks = compare.block_compare(point, values=values, config=config)
        print(compare.block_text(point, rows, locks))
        return
    rows, results = compare.compare(point)
    print(compare.text(point, rows, results))


def command_pretune(args):
    from niltra import pretune
    if args.lock:
        point = sizing.load(args.sizing)
        print(pretune.lock_text(point, pretune.predict_lock(point)))
        return
    sizes = [float(size) * 1e-12 for size in args.sizes.split(",")] if args.sizes else None
    print(pretune.main_text(sizing.load(args.sizing), v_test=args.vt, share=args.share,
                            offset=args.offset, sizes=sizes))


def command_hold(args):
    from niltra import hold
    extra = hold.parse_divides(args.divide or [])
    print(hold.main_text(sizing.load(args.sizing), share=args.share, source=args.source, extra=extra))


def command_sidelobes(args):
    from niltra import hold, sidelobes
    if (args.point is None) == (args.sizing is None):
        raise sidelobes.SidelobeError("give either a point file or --sizing")
    if args.sizing is None:
        if args.divide:
            raise sidelobes.SidelobeError("--divide needs --sizing")
        print(sidelobes.main_text(sidelobes.load(args.point), args.harmonics))
        return
    extra = hold.parse_divides(args.divide or [])
    print(sidelobes.sizing_text(sizing.load(args.sizing), extra=extra))


def command_paper(args):
    from niltra import paper
    print(paper.main_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="niltra")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("render", help="render cell netlists from a sizing point")
    render.add_argument("sizing")
    render.add_argument("out", help="folder for the netlists")
    render.set_defaults(run=command_render)

    devices = commands.add_parser("devices", help="list the PCell devices of a sizing point")
    devices.add_argument("sizing")
    devices.add_argument("out", help="JSON file for layout/pcell_templates.py")
    devices.set_defaults(run=command_devices)

    layout = commands.add_parser("layout", help="generate the sr_cell layout")
    layout.add_argument("sizing")
    layout.add_argument("--templates", required=True, help="device templates from pcell_templates.py")
    layout.add_argument("--devices", required=True, help="device GDS from pcell_templates.py")
    layout.add_argument("out", help="GDS file")
    layout.set_defaults(run=command_layout)

    triode = commands.add_parser("triode", help="fit the feedback element and check lock headroom")
    triode.add_argument("sizing")
    triode.add_argument("--ripple", type=float, default=0.02, help="residual gate ripple, V (default 0.02)")
    triode.add_argument("--vsat", type=float, default=0.2,
                        help="integrator output stage saturation voltage, V (default 0.2)")
    triode.set_defaults(run=command_triode)

    hbt = commands.add_parser("hbt", help="size the npn13G2 input stage and check V_CE")
    hbt.add_argument("sizing", nargs="?")
    hbt.add_argument("--gain", type=float, default=20.0, help="loop gain A (default 20)")
    hbt.add_argument("--ic", type=float, default=None, help="collector current, mA")
    hbt.add_argument("--cascode", type=float, default=None, help="cascode base voltage, V")
    hbt.set_defaults(run=command_hbt)

    predict = commands.add_parser("predict", help="hand model of the TIA at every corner, with its checks")
    predict.add_argument("sizing")
    predict.set_defaults(run=command_predict)

    size = commands.add_parser("size", help="size R_C and C_F and write tia_core and cap_array")
    size.add_argument("sizing")
    size.add_argument("--out", default=None, help="file to write (default: the sizing point itself)")
    size.set_defaults(run=command_size)

    compare = commands.add_parser("compare", help="core bench in ngspice against the hand model, every corner")
    compare.add_argument("sizing")
    signoff = compare.add_mutually_exclusive_group()
    signoff.add_argument("--lock", action="store_true",
                         help="lock error of the lock bench and the least and greatest of its samples in the "
                              "sign-off's values.csv against the prediction")
    signoff.add_argument("--block", action="store_true",
                         help="transimpedance, bandwidth and noise of the ac bench in the sign-off's values.csv "
                              "against the hand model, then the lock error")
    compare.add_argument("--values", default=None, help="values.csv of signoff (default: build/signoff/sr_tia/spec)")
    compare.add_argument("--config", default=None, help="sign-off configuration (default: signoff/sr_tia.toml)")
    compare.set_defaults(run=command_compare)

    pretune = commands.add_parser("pretune", help="size the integrator and check the pretune loop")
    pretune.add_argument("sizing")
    pretune.add_argument("--vt", type=float, default=0.1, help="test voltage amplitude, V (default 0.1)")
    pretune.add_argument("--share", type=float, default=0.5, help="share of the lock error for ripple")
    pretune.add_argument("--offset", type=float, default=0.005, help="integrator offset, V (default 0.005)")
    pretune.add_argument("--sizes", default=None, help="C_int sizes to choose from, pF, comma separated")
    pretune.add_argument("--lock", action="store_true",
                         help="predict the drawn loop's lock error at every corner, term by term")
    pretune.set_defaults(run=command_pretune)

    hold = commands.add_parser("hold", help="check the hold capacitor for droop and feedthrough")
    hold.add_argument("sizing")
    hold.add_argument("--share", type=float, default=0.2, help="share of the lock error (default 0.2)")
    hold.add_argument("--source", type=float, default=2.0, help="gate switch source voltage, V")
    hold.add_argument("--divide", action="append", metavar="N",
                      help="cycles per swap period to check beside the sizing point's own, comma list or repeated")
    hold.set_defaults(run=command_hold)

    side = commands.add_parser("sidelobes", help="switching sidelobes and error bound of an SR element")
    side.add_argument("point", nargs="?", help="YAML with point: period, gate_tau, filter_tau (s), theta")
    side.add_argument("--sizing", default=None,
                      help="sizing point instead of a point file, with T = divide/f_c at every corner")
    side.add_argument("--divide", action="append", metavar="N",
                      help="cycles per swap period beside the sizing point's own, comma list or repeated")
    side.add_argument("--harmonics", type=int, default=5, help="sidelobe orders of a point file (default 5)")
    side.set_defaults(run=command_sidelobes)

    paper = commands.add_parser("paper", help="recompute the worked figures of the two reference papers")
    paper.set_defaults(run=command_paper)

    args = parser.parse_args(argv)
    from niltra.bench import BenchError
    from niltra.compare import CompareError
    from niltra.hbt import HbtError
    from niltra.hold import HoldError
    from niltra.pretune import PretuneError
    from niltra.spice import SpiceError
    from niltra.tia import TiaError
    from niltra.triode import TriodeError
    try:
        args.run(args)
    except (sizing.SizingError, SpiceError, TriodeError, HbtError, PretuneError, HoldError, TiaError, BenchError,
            CompareError, OSError, ValueError) as error:
        print(f"niltra {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
