"""CPU seconds of a command bench, printed last for the README's table of CPU per bench."""

import resource


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu_seconds():
    print(f"cpu_s = {cpu_seconds():.1f}")
