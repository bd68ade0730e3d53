"""The logic's pump setting for every divide ratio, band and code, read by running pll_icp in Icarus."""

import subprocess
import tempfile
from pathlib import Path

PROGS = range(4, 9)
CODES = 64

BENCH = """`timescale 1ns/1ps
module icp_table;
  reg [3:0] prog;
  reg band;
  reg [5:0] code;
  wire [3:0] icp;
  integer p, b, c;

  pll_icp dut (.P(prog), .band(band), .code(code), .icp(icp));

  initial begin
    for (p = 4; p <= 8; p = p + 1)
      for (b = 0; b < 2; b = b + 1)
        for (c = 0; c < 64; c = c + 1) begin
          prog = p;
          band = b;
          code = c;
          #1;
          $display("icp %0d %0d %0d %b", p, b, c, icp);
        end
    $finish;
  end
endmodule
"""


class IcpError(RuntimeError):
    """pll_icp is missing, does not build, or gives an unknown or missing setting."""


def table(rtl):
    """{(prog, band pin, code): icp units} over every input, from the RTL itself."""
    rtl = Path(rtl)
    if not rtl.is_file():
        raise IcpError(f"no such file: {rtl}")
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "icp_table.sv"
        bench.write_text(BENCH)
        image = Path(folder) / "icp_table.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise IcpError(f"iverilog could not build pll_icp: {built.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if run.returncode != 0:
            raise IcpError(f"vvp failed on pll_icp: {run.stderr.strip()}")
    return parse(run.stdout)


def parse(text):
    settings = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "icp":
            continue
        if len(fields) != 5:
            raise IcpError(f"cannot read {line!r}")
        prog, band, code, bits = int(fields[1]), int(fields[2]), int(fields[3]), fields[4]
        if len(bits) != 4 or set(bits) - {"0", "1"}:
            raise IcpError(f"pll_icp gives icp = {bits} at P = {prog}, band {band}, code {code}")
        settings[(prog, band, code)] = int(bits, 2)
    expected = {(prog, band, code) for prog in PROGS for band in (0, 1) for code in range(CODES)}
    if set(settings) != expected:
        raise IcpError(f"pll_icp gave {len(settings)} settings where {len(expected)} were asked for")
    return settings


def proportional(units_at_16):
    """icp in proportion to N from its setting at N = 16, rounded; a reference, not the logic's rule."""
    return {(prog, band, code): max(1, min(15, round(units_at_16 * prog / 8)))
            for prog in PROGS for band in (0, 1) for code in range(CODES)}


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="pll_icp's setting at one point, from the RTL run in Icarus.")
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--prog", type=int, required=True)
    parser.add_argument("--band", type=int, choices=(0, 1), required=True)
    parser.add_argument("--code", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        settings = table(args.rtl)
    except IcpError as problem:
        print(f"icp: {problem}", file=sys.stderr)
        return 1
    if (args.prog, args.band, args.code) not in settings:
        print(f"icp: no setting at P = {args.prog}, band {args.band}, code {args.code}", file=sys.stderr)
        return 1
    print(settings[(args.prog, args.band, args.code)])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
