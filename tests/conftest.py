import resource


def pytest_terminal_summary(terminalreporter):
    # CPU of the test session and of every simulation it waited for, for the datasheet's CPU table
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    terminalreporter.write_line(f"tests CPU time: {seconds:.0f} s")
