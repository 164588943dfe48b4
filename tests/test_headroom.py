from sorrel.headroom import by_block


def test_worst_device_of_each_block_and_mode():
    rows = [
        ("xdut.xdiv.xqa", {"ramp": 1.2, "calibration": 1.1}),
        ("xdut.xdiv.xqb", {"ramp": 1.0, "calibration": 1.3}),
        ("xdut.xlo.xq1", {"ramp": 0.9, "calibration": 0.8}),
    ]
    for order in (rows, rows[::-1]):
        blocks = by_block(order)
        assert blocks["xdiv"]["ramp"] == (1.2, "xqa")
        assert blocks["xdiv"]["calibration"] == (1.3, "xqb")
        assert blocks["xlo"]["ramp"] == (0.9, "xq1")


def test_nested_device_keeps_its_path():
    blocks = by_block([("xdut.xdet.xsub.xq1", {"ramp": 0.7})])
    assert blocks["xdet"]["ramp"] == (0.7, "xsub.xq1")
