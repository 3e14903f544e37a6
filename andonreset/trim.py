import sys

from andonreset.bench import Corner, show, trimmed


def main():
    corner = Corner()
    session, code, trials, vrise, vfall = trimmed(corner)
    session.close()
    for guess, above in trials:
        print(f"trial code {guess}: {'above' if above else 'below'}")
    show("code", code)
    show("vrise_v", vrise)
    show("vfall_v", vfall)
    show("hyst_mv", (vrise - vfall) * 1e3)


if __name__ == "__main__":
    sys.exit(main())
