"""Cycle sequences of the whole-macro benches.

Cycle k holds the inputs that the rising clock edge k samples. Edge k is at
(k + 0.5) periods, and the inputs of cycle k cross half the supply exactly
0.3 ns after edge k - 1, which is the macro's stated hold time, so every
bench also checks the hold. An asleep sequence starts from reset with VDDP
discharged, and reset is released before edge 0. An awake one starts in the
state that follows READY, with VDDP up, so that its accesses begin at
edge 0. The wake bench judges the wake-up at every corner, and the access
bench wakes the macro at slow-hot and fast-cold before its reads. SLEEP, where it
falls, falls right after an edge, which is the worst alignment for the
release-to-ready time.
"""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
CHECKER = 0x5555
WAKE_EDGES = 5
RESET_IN_WRITE_NS = 0.5
RESET_IN_READ_NS = 0.8


@dataclass
class Cycle:
    clock: bool = True
    sleep: int = 0
    en: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    expect: int | None = None
    other: int | None = None
    reset: float | None = None
    note: str = ""


@dataclass
class Sequence:
    name: str
    cycles: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    awake: bool = False
    clock_rest: int = 0
    pin_current: bool = False

    def add(self, **values):
        self.cycles.append(Cycle(**values))

    def write(self, address, data, sleep=0):
        self.add(en=1, we=1, address=address, data=data, sleep=sleep, note="write")

    def read(self, address, expect, sleep=0):
        self.add(en=1, we=0, address=address, expect=expect, sleep=sleep, note="read")

    def idle(self, count, sleep=0, clock=True):
        for _ in range(count):
            self.add(sleep=sleep, clock=clock, note="idle")

    def wake(self):
        # edge 0 samples SLEEP high, it falls right after, READY after edge 5
        self.idle(1, sleep=1)
        self.idle(WAKE_EDGES)

    def enter_sleep(self, access=None):
        # access on the entry edge, then the three edges that finish the entry
        if access is None:
            self.idle(1, sleep=1)
        else:
            kind, address, value = access
            if kind == "write":
                self.write(address, value, sleep=1)
            else:
                self.read(address, value, sleep=1)
        self.idle(3, sleep=1)


def checkerboard_word(address, inverse=False):
    word = CHECKER if address % 2 == 0 else CHECKER ^ MASK
    return word ^ MASK if inverse else word


def address_word(address):
    # address and its complement repeated across the word, so every row differs
    nibble = address | ((address ^ 0xF) << 4)
    return nibble | (nibble << 8)


def checkerboard(name="checkerboard"):
    seq = Sequence(name)
    seq.cells = [address_word(15 - a) for a in range(WORDS)]
    seq.awake = True
    for inverse in (False, True):
        for address in range(WORDS):
            seq.write(address, checkerboard_word(address, inverse))
        for address in range(WORDS):
            seq.read(address, checkerboard_word(address, inverse))
    seq.idle(1)
    return seq


def access():
    # asleep start: the access runs wake the macro at slow-hot and fast-cold
    seq = Sequence("access")
    seq.cells = [address_word(a) for a in range(WORDS)]
    seq.wake()
    # nearest and farthest words, every read toggles every bit of Q
    seq.write(0, MASK)
    seq.write(15, 0)
    seq.read(0, MASK)
    seq.read(15, 0)
    seq.read(0, MASK)
    seq.write(0, 0)
    seq.write(15, MASK)
    seq.read(0, 0)
    seq.read(15, MASK)
    seq.read(0, 0)
    seq.idle(1)
    return seq


def wake():
    seq = Sequence("wake")
    values = [address_word(a) for a in range(WORDS)]
    seq.cells = list(values)

    # long sleep: periphery discharged, pattern in the cells
    seq.wake()
    for address in range(WORDS):
        seq.read(address, values[address])

    # entry with a write on the entry edge, which must complete
    values[3] ^= MASK
    seq.enter_sleep(("write", 3, values[3]))

    # short sleep with the clock stopped, then the second wake-up with a write first
    seq.idle(3, sleep=1, clock=False)
    seq.wake()
    values[12] ^= MASK
    seq.write(12, values[12])
    for address in range(WORDS):
        seq.read(address, values[address])

    # entry with a read on the entry edge, whose data must reach Q
    seq.enter_sleep(("read", 7, values[7]))
    seq.idle(1, sleep=1)
    return seq


def active():
    seq = Sequence("active")
    seq.cells = [address_word(a) for a in range(WORDS)]
    seq.awake = True
    # settle one write and read before the measured window
    seq.write(0, CHECKER)
    seq.read(0, CHECKER)
    # measured window: alternating write and read, all bits toggle on both
    for index in range(8):
        data = CHECKER if index % 2 else CHECKER ^ MASK
        seq.write(index, data)
        seq.read(index, data)
    seq.idle(1)
    return seq


def sleep():
    seq = Sequence("sleep")
    seq.cells = [address_word(a) for a in range(WORDS)]
    seq.idle(1, sleep=1)
    seq.idle(10, sleep=1, clock=False)
    return seq


def sleep_high():
    # a host that keeps its bus after writing 0xFFFF to word 15, clock stopped high
    seq = Sequence("sleep_high")
    seq.cells = [address_word(a) for a in range(WORDS)]
    seq.clock_rest = 1
    seq.pin_current = True
    held = {"sleep": 1, "en": 1, "we": 1, "address": 15, "data": MASK, "note": "held"}
    seq.add(**held)
    for _ in range(10):
        seq.add(clock=False, **held)
    return seq


def reset_awake():
    # outside CI: RESET_N pulsed while awake, once during a write and once during a read
    seq = Sequence("reset_awake")
    seq.cells = [address_word(a) for a in range(WORDS)]
    seq.awake = True
    values = [checkerboard_word(a) for a in range(WORDS)]
    for address in range(WORDS):
        seq.write(address, values[address])

    # word 5 may keep its data or take the new word; the others must keep theirs
    def read_back():
        seq.idle(WAKE_EDGES)
        for address in range(WORDS):
            seq.read(address, values[address])
            if address == 5:
                seq.cycles[-1].other = values[5] ^ MASK

    seq.write(5, values[5] ^ MASK)
    seq.cycles[-1].reset = RESET_IN_WRITE_NS
    read_back()

    # the read is cut, so its own Q is not judged
    seq.add(en=1, address=9, reset=RESET_IN_READ_NS, note="read cut by reset")
    read_back()
    seq.idle(1)
    return seq


def long_checkerboard():
    # outside CI: twice the checkerboard, the second pass in falling address order with
    # each word read back on the edge after its write
    seq = checkerboard("long_checkerboard")
    seq.cycles.pop()
    for inverse in (False, True):
        for address in reversed(range(WORDS)):
            seq.write(address, checkerboard_word(address, inverse))
            seq.read(address, checkerboard_word(address, inverse))
    seq.idle(1)
    return seq


# run outside CI, typed out on request
EXTRA = {"reset_awake": reset_awake, "long_checkerboard": long_checkerboard}


def sequence(name):
    if name in SEQUENCES:
        return SEQUENCES[name]()
    if name in EXTRA:
        return EXTRA[name]()
    raise KeyError(f"no sequence {name}")


SEQUENCES = {
    "checkerboard": checkerboard,
    "access": access,
    "wake": wake,
    "active": active,
    "sleep": sleep,
    "sleep_high": sleep_high,
}
