# A new user's first commands failed without saying why

## Seen
On a fresh clone with an empty HOME:

- `make` with no target installed the Python packages and named no target, and `make help` did not exist.
- `PDK_ROOT=/nonexistent make vco` ended in a traceback of about 50 lines from signoff, whose last line named a missing model file but not PDK_ROOT.
- `make vco CORNER=` ended in signoff's usage text with "expected one argument".
- `python3 layout/qdiv.py --help` drew the block and wrote a GDS file named `--help`. `python3 layout/qdiv.py /proc/x.gds` drew the block and then stopped inside gdstk with "Error opening output file", which names no path.
- `make build` on a machine without gdstk stopped at the first layout with a ModuleNotFoundError, because the layout rule did not depend on setup.

## Cause
The first target of the Makefile was setup. The benches reach the kit and the corner only through signoff, which reports neither as one line. The layout scripts took sys.argv[1] as the output without looking at it.

## Fix
help is the default goal and only prints the targets. Every target that simulates depends on check-kit, which looks for the kit's combined library under `$PDK_ROOT` (default /opt/pdk), and the targets that take a corner also depend on check-corner, which accepts only the corners of signoff/fujclk.limits.toml. Both stop make with one line that names the variable to set. The layout scripts read their arguments with argparse and make sure that the output folder can take a file before they draw. The layout rule has setup as an order-only prerequisite.

## Checked
Each command above was run again on a fresh clone of this branch with an empty HOME. The make targets stop in under 0.1 s and the layout scripts in under a second, each with one line. tests/test_layout_cli.py covers the layout scripts' arguments, and tests/test_kit.py the sizing tables' message for a missing kit.
