"""Rebanto measurements: the post steps of the ngspice benches.

Each bench deck writes its vectors with ngspice `wrdata`; `python3 -m rebanto.post BENCH` reads them from the folder
named by SIGNOFF_DIR, computes the bench's figures and prints them one a line as `name = value`.

Modules:
    io          reading `wrdata` files (columns, scales, NaN and garbage checks)
    sparams     mixed-mode S-parameters, transducer gain, flatness, return loss (scikit-rf)
    stability   Edwards-Sinsky Mu and the circuit stability factor K_T
    tone        harmonic fits over whole cycles, compression steps, the R3 and V1 checks of the function bench
    em          the drawn core's DC path table: current against the kit's limits (em_ratio), resistance
    post        one function per bench and the command-line entry point
    plots       PNG plots for the documentation (make plots, make datasheet)
    datasheet   the generated blocks of doc/datasheet.md and README.md from the sign-off runs (make datasheet)
    crossings   the crossing table doc/crossings.md from the runs of `make crossings`
    model       the behavioural model's two variants (model/*.sv) under Verilator: build, run, gain and two-tone OIP3
    modelparams the model's parameter file of one corner: its entries, units and ranges, writing, reading, comparing
    modelspeed  the two variants' simulated time per wall second in one run (make model-speed)
"""


class MeasurementError(Exception):
    """A figure that cannot be measured: a missing or garbled file, a NaN, a sweep that misses its range.

    The post entry point prints the reason to stderr and exits 1, so the row fails instead of reading as met.
    """
