"""enqlatch: radiation-hardened standard cells for IHP SG13G2."""


class CellError(Exception):
    """A failure tied to one cell and one build or check step."""

    def __init__(self, cell, step, message):
        super().__init__(f"[{cell}] {step}: {message}")
        self.cell, self.step = cell, step
