import sys
import threading


class Progress:
    """Cells and tables done and to go and the transients so far, the corners of a run being
    refined together: one line rewritten in place on a terminal, a log line each otherwise."""

    def __init__(self, corners, cells, stream=None):
        self.corners = list(corners)
        self.cells = list(cells)
        self.stream = stream or sys.stdout
        self.live = self.stream.isatty()
        self.lock = threading.Lock()
        self.width = 0

    def table(self, cell, done, total, transients):
        text = "progress: %s, cell %d of %d (%s), tables %d of %d done, %d transients so far" % (
            self.corners[0] if len(self.corners) == 1 else "%d corners together (%s)" % (
                len(self.corners), ", ".join(self.corners)),
            self.cells.index(cell) + 1, len(self.cells), cell, done, total, transients)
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
