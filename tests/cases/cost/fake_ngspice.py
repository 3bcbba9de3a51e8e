# stands in for ngspice -b DECK: spins for the CPU seconds that the deck's "* spin" line asks,
# then exits with the code of its "* exit" line
import sys
import time

settings = dict(line.split()[1:3] for line in open(sys.argv[-1]) if line.startswith("* "))
seconds = float(settings.get("spin", 0))
while time.process_time() < seconds:
    pass
print(f"spun {time.process_time():.3f} s")
sys.exit(int(settings.get("exit", 0)))
