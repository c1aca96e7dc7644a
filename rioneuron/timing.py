"""Clock, reset and calibration timing shared by the whole-neuron benches."""

PERIOD = 200e-9            # 5 MHz
FIRST_EDGE = 100e-9        # first rising clk edge
EDGE = 1e-9                # clk and input transition time
RST_FALL = 5e-9            # rst_n falls after the operating point
RST_RELEASE = 50e-9        # before the first edge; the controller's two release flops
SYNC_EDGES = 2             # make the first search edge the third, at 500 ns
SEARCH_CYCLES = 12         # six bits, two cycles a trial
INPUT_DELAY = 1e-9         # inputs change 1 ns after the rising edge

# Supply ramps of the power-up benches, and the datasheet's shortest wait from the
# supply reaching its level to the release of rst_n
SUPPLY_START = 1e-9        # the supply leaves 0 V
SUPPLY_RAMP = 20e-9        # 0 V to vdd, and vdd to 0 V
SUPPLY_OFF = 400e-9        # off time of a power-down and return
SUPPLY_WAIT = 1e-6         # the integrator's reset level within 1 mV at the first trial

LSB = 4e-3
VRESET = 0.60
THETA = 64


def edge(n):
    """Time of the n-th rising clk edge (50% point)."""
    return FIRST_EDGE + EDGE / 2 + n * PERIOD


def first_search_edge(release=RST_RELEASE):
    """Index of the edge that sets the first trial, for rst_n released at release."""
    n = 0
    while edge(n) < release:
        n += 1
    return n + SYNC_EDGES


def ready_edge(release=RST_RELEASE):
    """Index of edge E+1, the first cycle of operation, at which ready rises."""
    last_decision = first_search_edge(release) + SEARCH_CYCLES - 1
    return last_decision + 1


def vth(theta=THETA):
    return VRESET + theta * LSB
