import sys
import threading


class Progress:
    """Corners, cells and tables done and to go and the transients so far: one line rewritten
    in place on a terminal, a log line each otherwise."""

    def __init__(self, corners, cells, stream=None):
        self.corners = list(corners)
        self.cells = list(cells)
        self.stream = stream or sys.stdout
        self.live = self.stream.isatty()
        self.lock = threading.Lock()
        self.width = 0

    def table(self, corner, cell, done, total, transients):
        text = "progress: corner %d of %d (%s), cell %d of %d (%s), tables %d of %d done, %d transients so far" % (
            self.corners.index(corner) + 1, len(self.corners), corner, self.cells.index(cell) + 1, len(self.cells),
            cell, done, total, transients)
        with self.lock:
            if self.live:
                self.stream.write("\r" + text.ljust(self.width))
                self.width = len(text)
            else:
                self.stream.write(text + "\n")
            self.stream.flush()

    def close(self):
        with self.lock:
            if self.live and self.width:
                self.stream.write("\n")
                self.stream.flush()
                self.width = 0
