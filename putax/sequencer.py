"""What rtl/putax_seq.sv reads in one frame, from the times its inputs rise."""
from dataclasses import dataclass

CLOCK_PERIOD_PS = 2000.0
FRAME_CYCLES = 25
COUNT_FULL = 8

# The window counter is cleared on the edge that opens cycle 3 and counts on
# the edges that open cycles 4 to 23. Its input passes two synchroniser flops,
# so those increments see the comparators as sampled on the edges that open
# cycles 2 to 21. The result registers load on the edge that opens cycle 24
# and see the comparators as sampled on the edge that opens cycle 22.
FIRST_SAMPLE = 2
LAST_SAMPLE = 21
FLAG_SAMPLE = 22


class SequencerError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    sign: int
    count: int
    over: int
    margin_ps: float    # closest approach of a comparator edge to a sampling clock edge


def sample_time(cycle):
    return cycle * CLOCK_PERIOD_PS


def read_frame(touta_ps, toutb_ps):
    """SIGN, COUNT and OVER for comparator outputs rising at these times.

    Times are in ps from the clock edge that opens the frame, as seen at the
    sequencer's inputs; None means that the comparator does not fire in the
    frame. WINA follows the first comparator to fire.
    """
    for name, value in (("touta", touta_ps), ("toutb", toutb_ps)):
        if value is not None and not 0 <= value < FRAME_CYCLES * CLOCK_PERIOD_PS:
            raise SequencerError(f"{name} at {value} ps lies outside the frame")

    def high(edge, cycle):
        return edge is not None and edge < sample_time(cycle)

    window = sum(high(touta_ps, cycle) != high(toutb_ps, cycle)
                 for cycle in range(FIRST_SAMPLE, LAST_SAMPLE + 1))
    count = min(window, COUNT_FULL)

    fired_a, fired_b = high(touta_ps, FLAG_SAMPLE), high(toutb_ps, FLAG_SAMPLE)
    a_first = fired_a and (not fired_b or touta_ps < toutb_ps)
    over = int(count == COUNT_FULL or not fired_a or not fired_b)

    edges = [edge for edge in (touta_ps, toutb_ps) if edge is not None]
    margin = min((abs(edge - sample_time(cycle)) for edge in edges for cycle in range(FRAME_CYCLES)),
                 default=float("inf"))
    return Reading(sign=int(a_first), count=count, over=over, margin_ps=margin)
