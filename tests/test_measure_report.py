"""Figure output tests."""

import io

import pytest

from cinchclock import format_figure, print_figures


def test_figures_print_as_name_equals_number():
    stream = io.StringIO()
    print_figures({"frequency": 7.5e8, "duty_minimum": 0.4812345678912, "settle_cycles": 12}, stream)
    lines = stream.getvalue().splitlines()
    print("\n".join(lines))
    assert lines == ["frequency = 750000000", "duty_minimum = 0.481234568", "settle_cycles = 12"]


@pytest.mark.parametrize("name, value", [("phase margin", 60.0), ("pm", float("nan")), ("pm", float("inf"))])
def test_bad_figures_are_refused(name, value):
    print(f"refuses {name!r} = {value}")
    with pytest.raises(ValueError):
        format_figure(name, value)


def test_nothing_is_printed_when_one_figure_is_bad():
    stream = io.StringIO()
    with pytest.raises(ValueError):
        print_figures({"frequency": 7.5e8, "phase_margin": float("nan")}, stream)
    assert stream.getvalue() == ""
    print("no partial output")
