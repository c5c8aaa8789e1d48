"""Print the first model's settled state at +2 g and its limit-cycle figures: python3 -m model"""

import numpy as np

from model import loop

ACCEL_G = 2.0
SETTLE_CYCLES = 10000
TONE_CYCLES = 8192


def main():
    nominal = loop.Loop()
    simulator = loop.Simulator(nominal)
    state = loop.settle(nominal, ACCEL_G, SETTLE_CYCLES)
    _, trace = simulator.run(ACCEL_G, TONE_CYCLES, state, record=("x", "integrator"))
    bits = trace["bit"][:, 0]

    print("first model, nominal block values (no fitted errors or noise)")
    print(f"full_scale_g = {loop.full_scale_g(nominal):.4f}")
    print(f"ideal_density = {loop.ideal_density(nominal, ACCEL_G):.5f}")
    print(f"settled_x_nm = {state.x[0] * 1e9:.5f}")
    print(f"settled_v_mm_s = {state.v[0] * 1e3:.5f}")
    print(f"settled_integrator_mv = {state.integrator[0] * 1e3:.4f}")
    print(f"settled_held_sample_mv = {state.held_sample[0] * 1e3:.4f}")
    print(f"settled_bit = {int(state.bit[0])}")
    print(f"density = {bits.mean():.5f}")
    print(f"mean_x_nm = {trace['x'][:, 0].mean() * 1e9:.5f}")
    print(f"tone_period_cycles = {loop.tone_period(bits):.2f}")
    print(f"window_error = {loop.worst_window_error(bits):.5f}")
    for kp_code, kp in enumerate(loop.KP_CODES):
        for ki_code, c3 in enumerate(loop.C3_CODES):
            corner = loop.with_codes(nominal, kp_code, ki_code).integral_corner_hz()
            print(f"corner_kp{kp_code}_ki{ki_code}_hz = {corner:.2f}")


if __name__ == "__main__":
    main()
