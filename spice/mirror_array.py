"""Types out the repeated unit PMOS of pienar_isrc's mirror array.

Usage: python3 spice/mirror_array.py > build/mirror_array.spice, then paste
between the ARRAY markers of spice/pienar_isrc.spice.
"""

UNIT = "sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
HALF = "sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
LEGS = [("p1", "g1c", 13, UNIT), ("p2", "vbpic", 9, UNIT), ("base", "ubase", 28, UNIT),
        ("b0", "u0", 1, HALF), ("b1", "u1", 2, HALF), ("b2", "u2", 4, HALF), ("b3", "u3", 8, HALF),
        ("b4", "u4", 16, HALF)]


def main():
    for name, drain, count, unit in LEGS:
        length = "1u/5u" if unit == UNIT else "1u/10u"
        print(f"* {name}, {count} units of {length}")
        gate = "VBPI" if name == "p2" else "VBPIG"
        for index in range(count):
            print(f"XU{name.upper()}_{index} {drain} {gate} VDD VDD {unit}")
    print("* half leg, two 1u/10u units in series")
    print(f"XUH_0 h1 VBPIG VDD VDD {HALF}")
    print(f"XUH_1 uh VBPIG h1 VDD {HALF}")


if __name__ == "__main__":
    main()
