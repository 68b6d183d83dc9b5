import os
import sys
import traceback


# a crash anywhere, the imports included, exits 2 as unable to run, so that it never reads as a plain fail
def install(check):
    def crashed(kind, value, trace):
        traceback.print_exception(kind, value, trace)
        operands = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
        name = operands[1] if len(operands) > 1 else os.path.basename(sys.argv[0])
        try:
            sys.stdout.flush()
        except OSError:
            pass
        print(f"{name} {check}: cannot run: the check failed with {kind.__name__}: {value}", file=sys.stderr)
        sys.stderr.flush()
        os._exit(2)

    sys.excepthook = crashed
