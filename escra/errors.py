"""The one error ESCRA stops with: a one-line message naming the cell and the parameter."""


class EscraError(Exception):
    """Bad input or a kit fault; the command line prints it on one line and exits 2."""

    exit_code = 2

    def __init__(self, cell, param, message):
        self.cell = cell
        self.param = param
        self.message = " ".join(str(message).split())
        super().__init__(self.line())

    def line(self):
        return f"escra: error: cell {self.cell}: {self.param}: {self.message}"
