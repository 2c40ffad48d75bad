import time

import model_blocks as blocks
from ovarsmeas.linearity import dnl_inl, peak
from ovarsmeas.model import ramp_values, write_parameters

RAMP_TESTBENCH = blocks.ROOT / "model/ovars_ramp_tb.sv"


def main():
    started = time.monotonic()
    corner = blocks.Corner()
    timer = blocks.Timer()
    print(f"model bench at {corner.name}, seed {corner.seed or 'none'}")

    taps = blocks.matrix_taps(corner, timer)
    offset, gain_error = blocks.buffer_static(corner, timer)
    dynamics, _, _ = blocks.buffer_dynamics(corner, timer)

    # The logic and level shifter bench takes about half a minute a run, so only the agreement
    # bench runs it. Every code of the ramp is read settled, so the delay cannot reach DNL or INL.
    print("t_d is not simulated in this bench and is set to 0 s")
    scalars = {
        "v_os": offset,
        "e_gain": gain_error,
        "t_d": 0.0,
        "sr_up": dynamics.sr_up,
        "sr_down": dynamics.sr_down,
        "v_lin": dynamics.v_lin,
        "tau": dynamics.tau,
    }
    blocks.print_parameters(taps, scalars)
    parameters = corner.folder / "model.params"
    write_parameters(parameters, taps, scalars)

    ramp = corner.folder / "model_ramp.dat"
    ramp.unlink(missing_ok=True)
    blocks.run_icarus(corner, RAMP_TESTBENCH, parameters, f"+ramp_out={ramp}", timer)
    dnl, inl = dnl_inl(ramp_values(ramp))
    print(f"model bench took {time.monotonic() - started:.1f} s")
    print(f"dnl_peak_lsb = {abs(peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(peak(inl)):.4f}")


if __name__ == "__main__":
    blocks.guarded(main)
