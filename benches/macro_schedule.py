"""Operation schedules of the whole-macro benches."""

from dataclasses import dataclass

PERIOD_NS = 4.0
FIRST_EDGE_NS = 4.0
RESET_RELEASE_NS = 14.0
EDGE_NS = 0.05
COLUMNS = 16
ROWS = 16

# rising edges from reset release to READY: two to synchronise, one to settle,
# five decisions of three firings, one for the last decision
CAL_EDGES = 19
IDLE_CYCLES = 4


@dataclass(frozen=True)
class Operation:
    kind: str          # "write", "read" or "idle"
    address: int = 0
    data: int = 0


@dataclass(frozen=True)
class Schedule:
    name: str
    first_operation_edge: int
    operations: tuple
    preset: dict             # word -> data set by initial conditions
    held_during_calibration: Operation
    power_window: tuple      # (first, last) operation index, inclusive, or None
    injections: dict = None  # column -> (bitline, coupling fF) of a known offset

    def edge_time(self, edge: int) -> float:
        return FIRST_EDGE_NS + edge * PERIOD_NS

    def operation_time(self, index: int) -> float:
        return self.edge_time(self.first_operation_edge + index)

    @property
    def stop_ns(self) -> float:
        return self.operation_time(len(self.operations)) + PERIOD_NS

    def expected_reads(self):
        """Yield (operation index, address, expected word) for every read."""
        memory = dict(self.preset)
        for index, operation in enumerate(self.operations):
            if operation.kind == "write":
                memory[operation.address] = operation.data
            elif operation.kind == "read":
                yield index, operation.address, memory.get(operation.address)


def ready_edge() -> int:
    """Index of the rising edge that raises READY."""
    release_edge = int((RESET_RELEASE_NS - FIRST_EDGE_NS) // PERIOD_NS) + 1
    return release_edge + CAL_EDGES - 1


def typical() -> Schedule:
    words = [(0, 0x3C5A), (9, 0xC3A5), (6, 0x0FF0), (15, 0xF00F)]
    operations = []
    for address, data in words:
        operations.append(Operation("write", address, data))
        operations.append(Operation("read", address))
    operations += [Operation("idle"), Operation("read", 5), Operation("read", 0)]
    return Schedule(
        name="typical",
        first_operation_edge=ready_edge() + 2,
        operations=tuple(operations),
        preset={5: 0x9669},
        held_during_calibration=Operation("write", 5, 0x6996),
        power_window=(0, 7),
    )


def checkerboard() -> Schedule:
    pattern = {row: (0x5555 if row % 2 == 0 else 0xAAAA) for row in range(ROWS)}
    inverse = {row: data ^ 0xFFFF for row, data in pattern.items()}

    # write the checkerboard, then read it after idle cycles that must hold precharge
    operations = [Operation("write", row, pattern[row]) for row in range(ROWS)]
    operations += [Operation("idle")] * IDLE_CYCLES
    operations += [Operation("read", row) for row in range(ROWS)]

    # write and read the inverse in two groups
    # Each group's first read follows its last write and flips every DOUT bit, the first group's
    # from 0xAAAA to 0x5555 and the second's back, so the read time includes a read right after
    # a write in both directions of every bit. The first of them returns the word just written,
    # the second a word holding the inverse of the last write's data.
    groups = (
        ((1, 2, 3, 4, 5, 6, 7), (7, 6, 5, 4, 3, 2, 1)),
        ((0, 8, 9, 10, 11, 12, 13, 14, 15), (8, 9, 10, 11, 12, 13, 14, 15, 0)),
    )
    for written, read in groups:
        operations += [Operation("write", row, inverse[row]) for row in written]
        operations += [Operation("read", row) for row in read]
    return Schedule(
        name="checkerboard",
        first_operation_edge=ready_edge() + 2,
        operations=tuple(operations),
        preset={},
        held_during_calibration=Operation("idle"),
        power_window=(0, len(operations) - 1),
    )


# known offsets, both signs and eight magnitudes, spread so that neighbours differ
# A coupling of 0.25 to 0.81 fF onto a 21.7 fF bitline pulls it 14 to 44 mV at tt, so even the
# smallest outweighs the drawn amplifier's own offset of about 7 mV.
INJECTED_FF = (0.25, 0.33, 0.41, 0.49, 0.57, 0.65, 0.73, 0.81)
INJECTIONS = {
    0: ("BL", 0.57), 1: ("BLB", 0.25), 2: ("BL", 0.33), 3: ("BLB", 0.73),
    4: ("BL", 0.41), 5: ("BLB", 0.57), 6: ("BL", 0.81), 7: ("BLB", 0.41),
    8: ("BLB", 0.49), 9: ("BL", 0.73), 10: ("BLB", 0.33), 11: ("BL", 0.49),
    12: ("BLB", 0.81), 13: ("BL", 0.25), 14: ("BLB", 0.65), 15: ("BL", 0.65),
}


def mapping() -> Schedule:
    # The row reads only the trim codes, which settle on the edge that raises READY, and the run
    # is the last of the project's rows to start, so it carries no operation and stops one cycle
    # after READY. The preset words keep the array's data of the earlier runs.
    return Schedule(
        name="mapping",
        first_operation_edge=ready_edge() + 1,
        operations=(),
        preset={3: 0x5A5A, 12: 0xA5A5},
        held_during_calibration=Operation("idle"),
        power_window=None,
        injections=INJECTIONS,
    )


SCHEDULES = {"typical": typical, "checkerboard": checkerboard, "mapping": mapping}
