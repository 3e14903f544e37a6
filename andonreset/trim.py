import sys

from andonreset.bench import REARM_WIDTH, Corner, search, show, threshold_run
from andonreset.search import sar
from andonreset.spice import Session

LONG_REARM = 100e-6


def main():
    corner = Corner()
    session = Session()

    # the production search, the same search with a 100 us REARM, then k, k + 1, k, 0, k + 1 back to
    # back: a trial must not inherit the decision of the one before
    code, held = search(session, corner, extra=[LONG_REARM] * 4 + [REARM_WIDTH] * 5)
    code_long = sar(held.trial)
    if code < 15:
        reads = [held.trial(guess) for guess in (code, code + 1, code, 0, code + 1)]
        sequence_ok = int(reads == [True, False, True, True, False])
    else:
        print("sequence: the found code is 15, so k + 1 cannot be tried")
        sequence_ok = 0
    held.finish()

    vrise, vfall = threshold_run(session, corner, code)
    session.close()
    for guess, width, above in held.trials:
        print(f"trial code {guess}, REARM {width * 1e6:g} us: {'above' if above else 'below'}")
    show("code", code)
    show("code_rearm100", code_long)
    show("rearm_code_diff", abs(code - code_long))
    show("sequence_ok", sequence_ok)
    show("vrise_v", vrise)
    show("vfall_v", vfall)
    show("hyst_mv", (vrise - vfall) * 1e3)


if __name__ == "__main__":
    sys.exit(main())
