"""Helpers of the measurement tests: writing files as ngspice `wrdata` does, and running a post step."""

import os

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import pathlib  # noqa: E402

import numpy as np  # noqa: E402
import pytest  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def write_wrdata(path, scale, vectors, names=None):
    """Write vectors against one scale as `wrdata` does: per vector its scale, then its value (real) or its
    real and imaginary parts (complex), each number as ngspice prints it (% .8e, nine digits)."""
    scale = np.asarray(scale, dtype=float)
    columns = []
    for vec in vectors:
        vec = np.asarray(vec)
        columns.append(scale)
        if np.iscomplexobj(vec):
            columns += [vec.real, vec.imag]
        else:
            columns.append(vec.astype(float))
    table = np.stack(columns, axis=1)
    with open(path, "w") as handle:
        if names is not None:
            header = []
            for name, vec in zip(names, vectors):
                header += ["scale", name] + ([name] if np.iscomplexobj(vec) else [])
            handle.write(" " + " ".join(f"{h:<15s}" for h in header) + "\n")
        for row in table:
            handle.write("".join(f"{v: .8e} " for v in row) + "\n")
    return path


def write_schedule(path, values):
    """A schedule vector written from a plot of its own: the value is its own scale."""
    values = np.asarray(values, dtype=float)
    return write_wrdata(path, values, [values])


def run_post(bench, run_dir, monkeypatch, capsys):
    """Run the post step in-process; returns (exit code, {name: value}, stdout, stderr)."""
    from rebanto import post

    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("REBANTO_DC_PATHS", str(CASES / "dc_paths.txt"))   # the layout's table is not built here
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, out, err


# ---------------------------------------------------------------------------------------------------------------
# Mixed-mode to single-ended: the textbook transform for equal 50 ohm single-ended ports with 100 ohm
# differential and 25 ohm common-mode references (Bockelman and Eisenstadt, Combined differential and common-mode
# scattering parameters, IEEE Trans. MTT 43(7), 1995): a_d = (a_1 - a_2) / sqrt 2, a_c = (a_1 + a_2) / sqrt 2,
# so S_mm = M S_se M^T with M orthogonal. Written here independently of scikit-rf.
M_MIXED = np.array([[1, -1, 0, 0],
                    [0, 0, 1, -1],
                    [1, 1, 0, 0],
                    [0, 0, 1, 1]]) / np.sqrt(2.0)


def mixed_to_se(sdd, scc):
    """Single-ended 4-port S (ports inp, inn, outp, outn) of a network with the given DM and CM blocks and no
    mode conversion."""
    n = len(sdd)
    smm = np.zeros((n, 4, 4), dtype=complex)
    smm[:, :2, :2] = sdd
    smm[:, 2:, 2:] = scc
    return M_MIXED.T @ smm @ M_MIXED


def write_sp_file(path, f, s_se, names=None):
    vectors = [s_se[:, i, j] for i in range(4) for j in range(4)]
    return write_wrdata(path, f, vectors, names=names)


def log_sweep(f_start=10e6, f_stop=20e9, per_decade=100):
    """Frequencies as ngspice's `dec` sweep lays them: f_start 10^(k / per_decade), up to the last below f_stop."""
    n = int(np.floor(np.log10(f_stop / f_start) * per_decade + 1e-9))
    return f_start * 10 ** (np.arange(n + 1) / per_decade)


def lin_sweep(f_start=2.30e9, f_stop=2.60e9, points=31):
    return np.linspace(f_start, f_stop, points)


@pytest.fixture
def post_runner(monkeypatch, capsys):
    def run(bench, run_dir):
        return run_post(bench, run_dir, monkeypatch, capsys)
    return run


# ---------------------------------------------------------------------------------------------------------------
# The behavioural model's two variants, built once a session with the synthetic law (tests/cases/model).
@pytest.fixture(scope="session")
def model_exe(tmp_path_factory):
    from rebanto import model
    return model.build(tmp_path_factory.mktemp("model"), CASES / "model" / "synthetic.svh")


@pytest.fixture(scope="session")
def env_exe(tmp_path_factory):
    from rebanto import model
    return model.build_env(tmp_path_factory.mktemp("model_env"), CASES / "model" / "synthetic.svh")
