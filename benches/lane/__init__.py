def write_defaults():
    from benches.lane import run
    run.write_defaults()
