from rioneuron import logic_bench


def test_figure_line_is_the_last_and_only_one():
    assert logic_bench.figure_line("miss: a\n3 checks\nerrors = 2\n", "errors") == "errors = 2"
    assert logic_bench.figure_line("errors = 0\n\n", "errors") == "errors = 0"


def test_figure_line_refuses_a_missing_repeated_or_unparsed_figure():
    assert logic_bench.figure_line("3 checks\n", "errors") is None
    assert logic_bench.figure_line("errors = 1\nerrors = 0\n", "errors") is None
    assert logic_bench.figure_line("errors = 0\ndone\n", "errors") is None
    assert logic_bench.figure_line("errors = x\n", "errors") is None
    assert logic_bench.figure_line("errors = -1\n", "errors") is None
    assert logic_bench.figure_line("", "unknown_outputs") is None
