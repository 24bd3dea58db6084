# RioSwitchSizer

RioSwitchSizer is a Tcl sizing tool for class-E power amplifiers with a
finite dc-feed inductance, and `classe_pa`, the 990 MHz single-ended stage in
IHP SG13G2 that proves it. The macro holds a 1.19 mm sg13_hv_nmos switch in three
binary segments, a non-inverting tapered driver and an enable latch for each
segment, and the MIM capacitors of the load network (C_SH, C_e, C_P). The
dc-feed inductor L_SH, the series inductor L_s and the 50 ohm load stay
outside as a stated lumped model. One design record
(designs/pa990.record.tcl) drives the schematic netlist, the Magic layout and
the testbenches. Steps 1 to 3 of the tool (the analytic design set, the
switch and its driver chains, and the output network) write that record
from the design file designs/pa990.tcl. The outside level of step 4 then
searches VCC, L_SH and L_s on the rc-extracted stage and writes them into
the record, with the log of its evaluations in doc/reports/. doc/sizing.rst
gives the results of every step. The macro level of step 4, which draws
and extracts each candidate of the switch, driver and MIM sizes, is built
in part and has not been run on the committed record. The segment-enable register (rtl/segment_register.v) sets the code;
the power bench, the codes bench, which runs the register's Verilator
model through start-up and every code step, and the power-up deck, which
ramps VDD with IN held high against the macro's power-up clear, judge the
extracted stage.

## Set-up

The project needs the machine's ngspice, Magic, Netgen, KLayout, Icarus
Verilog, Verilator with g++, Tcl 8.6 with tcllib, the IHP SG13G2 PDK and `signoff`, the sign-off command, whose last
line decides: only `SIGNOFF PASS` is signed off. The kit is looked for
under `$PDK_ROOT`, which the Makefile sets to /opt/pdk when it is not given,
and make stops with one line naming PDK_ROOT where the kit is not there.

| Command | What it does |
|---|---|
| `make` | runs the study case of step 1 (`bin/classe-size study`), builds every view of the default design (pa990) and runs `signoff run signoff/classe_pa.toml` |
| `make test` | runs the tests under tests/ |

`make` ends with the sign-off verdict. While signoff/pending holds rows it
is `SIGNOFF OPEN`, which means that everything that failed is listed there
with its reason. The sign-off table is written to
build/signoff/classe_pa/spec/table.md, the figures and checks to
build/signoff/classe_pa/report.json, and the layout to
build/gds/classe_pa.gds. `make test` ends with a line of passed and failed
cases. A listed miss is a case that fails and is kept, with its reason, in
tests/known_misses.txt; it is printed as a known miss and does not fail the
run.

The sizing tool is `bin/classe-size`; `classe-size --help` (or `-h`)
prints one line a subcommand and `classe-size SUBCOMMAND --help` the usage
of one. `designset --duty D --q Q` prints the
design set, `study` runs the reference slides' study case with its
ideal-switch check and prints a verdict line a check (L_SH and C_SH within
1 % of the slides' 1.5 nH and 15.7 pF, the ideal-switch peak within 2 % of
their 2017 mV), exiting 1 on a miss, `space` prints the design-space table
over a q grid of at most 2001 points, with a progress line on stderr at
each tenth of the table when it has more than 200 rows, and
`step1 DESIGN --record PATH` runs step 1 from a design file, either one
that gives two of R_opt, P_out and V_CC (designs/study990.tcl) or one that
gives the peak limit as `all` takes it (designs/pa990.tcl); it prints each
value with the record's unit and the path it wrote. For step 2,
`measure --corner NAME` prints a and b of the switch device at a corner,
`wopt` computes W_opt from given a, b and alpha, `driver --corner NAME`
runs the driver testbench on a record's chains, and
`step2 DESIGN --from RECORD --record PATH` measures, sizes the switch and
its driver chains and writes a record. `step3 DESIGN` computes the output
L-section and series resonator from a design file and checks the drain
impedance in an ngspice AC run. `all DESIGN` runs steps 1 to 3 and writes
the design record (`make record`, 213 s with two workers on two cores in
the .ci/run of commit 19a3964), and
`make record-check` runs it again into build/ and compares the result with
the committed record, as CI does. `optimise DESIGN --level outside` runs
the outside level of step 4 (`make optimise`, which first runs steps 1 to
3 into build/ and then has `signoff sim` compose the power bench on the
extracted views). It times the start point, sets its evaluation count from
`--budget` core-hours (6 unless given) and rewrites only vcc_nom, lsh and
ls in the record, and the log in doc/reports/pa990_outside.txt.
`optimise DESIGN --level macro` starts from the outside level's record and
searches the switch width, the last driver stage and its P/N ratio, the
earlier stages and C_SH and C_e, each candidate drawn and extracted in a
folder of its own (doc/sizing.rst, section 6); it writes its log to
doc/reports/pa990_macro.txt unless `--log` is given.
`check-record FRESH COMMITTED LOG` is the record check: every key of the
committed record as steps 1 to 3 give it, and the three moved keys as the
log's best point. `check-search LOG FOLDER` (`make search-check`, run by CI
after the sign-off) checks that the log was judged on the netlist that the
sign-off run in FOLDER extracted, and that the best point's figures agree
with that run's report.json and spec/values.csv. `all` and `step2` print a progress line
on stderr as each step, corner and driver-search round ends. Every number
that the tool reads is a plain decimal or exponent form (62, 62.0, 6.2e1);
hexadecimal, binary, octal and leading-zero forms and values past the
double range are refused with the key named. VDD, wherever the tool
takes it (`measure --vdd`, `wopt --vdd`, the corners of the limits file
that `step2` and `all` measure at), must be above 0 and at most 3.63 V:
the kit states 3.3 V as the maximum of sg13_hv_nmos, and the range adds
10 % for the fast corners at 3.6 V. A record or log path that is the
design file or the `--from` file (after links and `..`), an empty option
value, an option whose value is missing and an unknown subcommand are
refused in one line on stderr. Records and the netlist are written
through a temporary file of the tool's own beside them
(`.classe-size-PID-...tmp`), which a failed write removes, so a file of
the user's such as `RECORD.tmp` is never touched.

Other targets: `make study`, `make views` (netlist, bench values, GDS and
the register model under build/),
`make netlist` (rewrites the committed cells/classe_pa.spice and
benches/design.sp from the record), `make signoff`, and `make studies`,
which runs the studies of the datasheet on the views just built: the
extraction-loss study (`make extraction-loss`), the loss budget at
ss_hot_low and ff_cold_high (`make loss-budget`) and the metal currents at
codes 1 and 7 at both fast corners (`make metal-current`) and the setup
and hold of the enable latches at ss_hot_low and ff_cold_high (`make
latch-window`). The study scripts are in studies/ and run ngspice through
the package's runner and worker pool. Each study run
has its own folder under build/study/ and takes several minutes, and none
is part of CI. The loss budget and the metal-current study also take a
corner and `NAME=VALUE` parameters on their own command lines, as
`signoff sim --at` sets them (for example `vcc_scale=1.26 ls_scale=0.608`).

## Layout of the repository

| Path | Contents |
|---|---|
| designs/ | design files and design records |
| rtl/ | the segment-enable register, which the codes bench runs as a Verilator model through d_cosim |
| sizer/ | the Tcl package `classe` (record, TOML reader, design set, switch measurement, driver search, output network, steps 1 to 3 into the record, the step 4 search, the drawn and extracted macro candidates of step 4, the ngspice runner with its log reader and deck rewriter, the worker pool, device list, netlist writer) |
| bin/ | `classe-size`, the command line of the sizing tool |
| cells/ | generated schematic netlist of the macro |
| layout/ | Magic Tcl layout generator and its device columns |
| models/ | lumped inductor model |
| benches/ | the ngspice testbenches that signoff runs and their measurement scripts |
| studies/ | the datasheet's studies (extraction loss, loss budget, metal current, latch window), run outside CI on the package's runner and pool |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests, their inputs and the planted faults |
| doc/ | datasheet, sizing document, design review, the studies of the hand-sized stage (doc/studies/) and the step 4 search log (doc/reports/) |
