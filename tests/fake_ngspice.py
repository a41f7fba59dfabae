"""A stand-in for an ngspice session, shared by the tests of the offset bisection and of the model bench."""

import pathlib

CASES = pathlib.Path(__file__).parent / "cases"


class FakeSession:
    """Stands in for ngspice: answers each step with a one below the threshold and a zero above it."""

    def __init__(self, threshold_mv, answer=None):
        self.threshold_mv = threshold_mv
        self.answer = answer
        self.commands = []
        self.closed = False
        self.deck = None

    def __call__(self, deck, workdir):
        self.deck = pathlib.Path(deck)
        return self

    def step(self, commands):
        self.commands.append(commands)
        if self.answer is not None:
            return self.answer
        difference_v = float(commands.split("alter vdv dc =")[1].split()[0])
        name = "offset_one.log" if difference_v * 1000 < self.threshold_mv else "offset_zero.log"
        return (CASES / name).read_text()

    def close(self):
        self.closed = True
