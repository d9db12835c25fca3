import io

from fidal.progress import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_a_log_line_for_each_table_off_a_terminal():
    stream = io.StringIO()
    progress = Progress(["tt_025C_1v80", "tt_025C_1v80_10y"], ["dfxtp_4", "dlclkp_1"], stream)
    progress.table("dlclkp_1", 3, 11, 1234)
    progress.table("dlclkp_1", 4, 11, 1300)
    progress.close()
    together = "2 corners together (tt_025C_1v80, tt_025C_1v80_10y)"
    assert stream.getvalue().splitlines() == [
        "progress: %s, cell 2 of 2 (dlclkp_1), tables 3 of 11 done, 1234 transients so far" % together,
        "progress: %s, cell 2 of 2 (dlclkp_1), tables 4 of 11 done, 1300 transients so far" % together]


def test_one_line_rewritten_on_a_terminal():
    stream = Terminal()
    progress = Progress(["tt_025C_1v80"], ["dfxtp_4", "dfrtp_1"], stream)
    progress.table("dfxtp_4", 1, 7, 12345)
    progress.table("dfrtp_1", 1, 20, 9)
    text = stream.getvalue()
    assert "\n" not in text and text.count("\r") == 2
    # the shorter line covers the longer one before it
    first, second = text.split("\r")[1:]
    assert len(second) == len(first)
    progress.close()
    assert stream.getvalue().endswith("\n")
