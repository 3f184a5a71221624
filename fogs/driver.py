# output resistance of fogs_driver at typical, printed by the driver testbench
# (make bench BENCH=driver) and tabled under Output resistance in the fogs_driver document
PULL_DOWN_OHMS = {"T": 312, "B3": 551, "B2": 733, "B1": 875, "B0": 1003}
PULL_UP_OHMS = {"T": 3793, "B3": 5627, "B2": 6814, "B1": 7581, "B0": 7900}


def driver_class(element):
    """The driver class of an element: T for T1 to T15, else the binary bit itself."""
    if element.startswith("T") and element[1:].isdigit() and 1 <= int(element[1:]) <= 15:
        return "T"
    if element in PULL_UP_OHMS:
        return element
    raise ValueError(f"no driver for element {element}")


def pull_down_ohms(element):
    return PULL_DOWN_OHMS[driver_class(element)]


def pull_up_ohms(element):
    return PULL_UP_OHMS[driver_class(element)]
