"""Figures of the mixer_core testbench: band-1 carrier and image at the tank."""

import sys

from cicada.measure import carrier_report
from cicada.waves import run_post

CARRIER_HZ = 3.432e9
IMAGE_HZ = 4.488e9
# The tank settles in about 2 ns from the op; the window is the deck's last 3.788 ns
WINDOW_START_S = 4.0e-9
SIGNALS = ("v(tank_p)", "v(tank_n)")


def core_figures(t, waves):
    tank = carrier_report(t, waves["v(tank_p)"], waves["v(tank_n)"], WINDOW_START_S, CARRIER_HZ, IMAGE_HZ)
    return {
        "image_dbc": tank.image_dbc,
        "carrier_mvpp": 2e3 * tank.carrier_v,
        "swing_mvpp": tank.swing_mvpp,
        "spur_dbc": tank.spur_dbc,
    }


def print_figures(figures):
    print(f"image_dbc = {figures['image_dbc']:.2f}")
    print(f"carrier_mvpp = {figures['carrier_mvpp']:.1f}")
    print(f"tank_swing_mvpp = {figures['swing_mvpp']:.1f}")
    print(f"tank_spur_dbc = {figures['spur_dbc']:.2f}")


def main():
    return run_post("core", "core.txt", SIGNALS, lambda t, waves: print_figures(core_figures(t, waves)))


if __name__ == "__main__":
    sys.exit(main())
