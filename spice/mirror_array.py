"""Types out the repeated unit PMOS of pienar_isrc's mirror array.

Usage: python3 spice/mirror_array.py > build/mirror_array.spice, then paste
between the ARRAY markers of spice/pienar_isrc.spice.
"""

UNIT = "sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
LEGS = [("p1", "g1c", 11), ("p2", "vbpic", 22), ("base", "ubase", 38),
        ("b0", "u0", 1), ("b1", "u1", 2), ("b2", "u2", 4), ("b3", "u3", 8),
        ("b4", "u4", 16)]


def main():
    for name, drain, count in LEGS:
        print(f"* {name}, {count} units")
        gate = "VBPI" if name == "p2" else "VBPIG"
        for index in range(count):
            print(f"XU{name.upper()}_{index} {drain} {gate} VDD VDD {UNIT}")
    print("* half leg, two units in series")
    print(f"XUH_0 h1 VBPIG VDD VDD {UNIT}")
    print(f"XUH_1 uh VBPIG h1 VDD {UNIT}")


if __name__ == "__main__":
    main()
