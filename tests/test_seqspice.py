"""Subcircuit pin order of the sequencer netlist."""

import pytest

from baulo import seqspice

PORTS = ["AMP_EN", "CLK", "SEL0", "SEL1"]


def test_pins_follow_the_given_order():
    order = ["VCCD", "VSS", "CLK", "SEL0", "SEL1", "AMP_EN"]
    assert seqspice.subckt_ports(PORTS, order) == order
    assert seqspice.subckt_ports(PORTS, None) == ["VCCD", "VSS", *PORTS]


@pytest.mark.parametrize("order", [
    ["VCCD", "VSS", "CLK", "SEL0", "AMP_EN"],
    ["VCCD", "VSS", "CLK", "SEL0", "SEL1", "AMP_EN", "PGOOD"],
    ["VCCD", "CLK", "SEL0", "SEL1", "AMP_EN"],
    ["VCCD", "VSS", "CLK", "CLK", "SEL0", "SEL1", "AMP_EN"],
])
def test_pin_order_that_misses_or_adds_a_port_fails(order):
    with pytest.raises(seqspice.NetlistError):
        seqspice.subckt_ports(PORTS, order)
