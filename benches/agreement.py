import time

import model_blocks as blocks
from ovarsmeas.model import settle_error_pct, write_parameters

STEP_TESTBENCH = blocks.ROOT / "model/ovars_step_tb.sv"
STEP_DECK = blocks.ROOT / "benches/step.sp"


def main():
    started = time.monotonic()
    corner = blocks.Corner()
    timer = blocks.Timer()
    print(f"agreement bench at {corner.name}")

    # MODEL FROM THE BLOCKS
    taps = blocks.matrix_taps(corner, timer)
    offset, gain_error = blocks.buffer_static(corner, timer)
    dynamics, _, _ = blocks.buffer_dynamics(corner, timer)
    enable = blocks.enable_delay_time(corner, timer)

    # The model slews from t_d, so the buffer's own lag from its input step to the start of its
    # slew line is added to the delay of the logic and level shifter.
    scalars = {
        "v_os": offset,
        "e_gain": gain_error,
        "t_d": enable + dynamics.lag,
        "sr_up": dynamics.sr_up,
        "sr_down": dynamics.sr_down,
        "v_lin": dynamics.v_lin,
        "tau": dynamics.tau,
    }
    blocks.print_parameters(taps, scalars)
    parameters = corner.folder / "model.params"
    write_parameters(parameters, taps, scalars)

    model_wave = corner.folder / "model_step.dat"
    model_wave.unlink(missing_ok=True)
    blocks.run_icarus(corner, STEP_TESTBENCH, parameters, f"+step_out={model_wave}", timer)
    model = blocks.full_scale_settling(model_wave, blocks.MODEL_STEP_RISE_S, blocks.MODEL_STEP_FALL_S)

    # WHOLE DAC ON TRANSISTORS
    step_started = time.monotonic()
    transistor = blocks.full_scale_settling(blocks.run_deck(STEP_DECK, corner, "step.dat"))
    timer.part("transistor step", step_started)

    print(f"agreement bench took {time.monotonic() - started:.1f} s")
    print(f"settle_rise_model_ns = {model[0] * 1e9:.3f}")
    print(f"settle_fall_model_ns = {model[1] * 1e9:.3f}")
    print(f"settle_rise_transistor_ns = {transistor[0] * 1e9:.3f}")
    print(f"settle_fall_transistor_ns = {transistor[1] * 1e9:.3f}")
    print(f"settle_error_pct = {settle_error_pct(model, transistor):.2f}")


if __name__ == "__main__":
    blocks.guarded(main)
