import sys

mode = sys.argv[1]
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "print":
        if mode == "garbled":
            print(f"{words[1]} = 6.3e-0x", flush=True)
        elif mode == "missing":
            print("ngspice 12 -> ", flush=True)
        elif mode == "twice":
            print(f"{words[1]} = 1.0", flush=True)
            print(f"{words[1]} = 2.0", flush=True)
        elif mode == "flood":
            for index in range(1000):
                print(f"index {index}", flush=True)
        elif mode == "error":
            print("Error: no such vector", flush=True)
        elif mode == "dies":
            sys.exit(3)
        else:
            print(f"{words[1]} = 0.5", flush=True)
