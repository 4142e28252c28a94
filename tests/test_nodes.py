from dataclasses import replace

from model.ideal import signal_transfer_db
from model.loop import Loop
from model.nodes import Nodes, tone_gain


def test_no_nodes_is_the_ideal_loop():
    # with no node capacitance and no switch resistance the network is the ideal loop's
    assert abs(tone_gain(Nodes()) - signal_transfer_db(Loop())) < 0.02


def test_weaker_dac_raises_the_tone_gain():
    # a DAC1 resistor 10% long weakens the feedback against the input, which the tone gain must show
    assert tone_gain(replace(Nodes(), rf1=4.4e3)) - tone_gain(Nodes()) > 0.3
