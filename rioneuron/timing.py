"""Clock, reset and calibration timing shared by the whole-neuron benches."""

PERIOD = 200e-9            # 5 MHz
FIRST_EDGE = 100e-9        # first rising clk edge
EDGE = 1e-9                # clk and input transition time
RST_FALL = 5e-9            # rst_n falls after the operating point
RST_RELEASE = 50e-9        # before the first edge; the controller's two release flops
SYNC_EDGES = 2             # make the first search edge the third, at 500 ns
SEARCH_CYCLES = 12         # six bits, two cycles a trial
INPUT_DELAY = 1e-9         # inputs change 1 ns after the rising edge

LSB = 4e-3
VRESET = 0.60
THETA = 64


def edge(n):
    """Time of the n-th rising clk edge (50% point)."""
    return FIRST_EDGE + EDGE / 2 + n * PERIOD


def first_search_edge():
    n = 0
    while edge(n) < RST_RELEASE:
        n += 1
    return n + SYNC_EDGES


def ready_edge():
    """Index of edge E+1, the first cycle of operation, at which ready rises."""
    last_decision = first_search_edge() + SEARCH_CYCLES - 1
    return last_decision + 1


def vth(theta=THETA):
    return VRESET + theta * LSB
