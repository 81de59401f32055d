# ----------------------------------------------------------------------
# __main__.py   Command line of the Scurel tool
# ----------------------------------------------------------------------

import argparse
import sys

from . import filter as csfilter
from . import netlist, sizing

RECORD = "build/csbpf/design.json"


def design(args):
    try:
        record = sizing.first_cut(if_hz=args.if_hz, fs_hz=args.fs, gain_db=args.gain_db, kit=args.kit)
    except csfilter.TargetError as error:
        print(f"scurel: {error}", file=sys.stderr)
        return 2
    sizing.write_record(record, args.record)
    caps, loss = record["caps"], record["model"]
    predicted = sizing.predict(record)
    rows = [
        ("a",                   f"{record['filter']['a']:.5f}"),
        ("C_H/C_R",             f"{record['filter']['ratio']:.3f}"),
        ("C_tot effective",     f"{caps['c_tot_eff_ff'] / 1e3:.3f} pF for {args.gain_db:g} dB at gm "
                                f"{record['gm_cell']['gm_ms']:g} mS (closed form "
                                f"{record['gm_cell']['closed_form_c_tot_ff'] / 1e3:.3f} pF)"),
        ("unit side",           f"{caps['unit_side_um']:.2f} um ({caps['unit_ff']:.1f} fF)"),
        ("C_R units",           f"{caps['cr_units']}"),
        ("C_H units",           f"{caps['ch_units']}"),
        ("drawn-ratio fc",      f"{caps['fc_first_cut_hz'] / 1e6:.2f} MHz ({caps['fc_first_cut_error_pct']:+.2f}%)"),
    ]
    for name, value in rows:
        print(f"{name:<20} {value}")
    print(f"Step model of the drawn core, C_M {record['parasitics_ff']['M']:.1f} fF, "
          f"g_o {loss['g_o_us']:g} uS, settling residue {loss['settle']:.4f}:")
    rows = [
        ("fc",                  f"{predicted['fc_hz'] / 1e6:.2f} MHz ({predicted['fc_error_pct']:+.2f}%)"),
        ("image rejection",     f"{predicted['image_rejection_db']:.1f} dB"),
        ("HR3",                 f"{predicted['hr3_db']:.1f} dB"),
        ("gain",                f"{predicted['gain_db']:.1f} dB"),
    ]
    for name, value in rows:
        print(f"{name:<20} {value}")
    print(f"{'record':<20} {args.record}")
    return 0


def paper(args):
    from . import proof
    return 0 if proof.print_tables(args.folder) else 1


def write_netlist(args):
    netlist.write_core(sizing.read_record(args.record), args.out)
    return 0


def layout(args):
    from .layout import top
    top.write_core(sizing.read_record(args.record), args.out)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # commands with their own argument parsers
    if argv and argv[0] == "check-layout":
        from .layout import check
        return check.main(argv[1:])
    if argv and argv[0] == "node-report":
        from . import report
        return report.main(argv[1:])
    if argv and argv[0] == "measure":
        from . import measure
        return measure.main(argv[1:])
    if argv and argv[0] == "gmid":
        from . import gmid
        return gmid.main(argv[1:])

    parser = argparse.ArgumentParser(prog="scurel")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("design", help="first-cut sizes and the design record")
    command.add_argument("--if", dest="if_hz", type=float, default=sizing.DEFAULTS["if_hz"])
    command.add_argument("--fs", type=float, default=sizing.DEFAULTS["fs_hz"])
    command.add_argument("--gain-db", type=float, default=sizing.DEFAULTS["gain_db"])
    command.add_argument("--kit", default=sizing.DEFAULTS["kit"])
    command.add_argument("--record", default=RECORD)
    command.set_defaults(run=design)

    command = commands.add_parser("netlist", help="schematic SPICE of the core")
    command.add_argument("--record", default=RECORD)
    command.add_argument("--out", default="build/spice/csbpf_core.spice")
    command.set_defaults(run=write_netlist)

    command = commands.add_parser("layout", help="GDS of the core")
    command.add_argument("--record", default=RECORD)
    command.add_argument("--out", default="build/gds/csbpf_core.gds")
    command.set_defaults(run=layout)

    command = commands.add_parser("paper", help="filter equations and the ideal-switch proof")
    command.add_argument("--folder", default="build/runs/proof")
    command.set_defaults(run=paper)

    commands.add_parser("check-layout", help="dummy ring and common centroid")
    commands.add_parser("node-report", help="extracted node capacitance against the estimate")
    commands.add_parser("measure", help="response figures from a bench's waveforms")
    commands.add_parser("gmid", help="gm/ID tables of the lv devices at the corners")

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
