"""Units of the core's npn pair in a netlist: Q1 on vbe1, Q2 on ptat."""

# Q1 carries 2I on one unit for every ten of Q2 at I, so k = 2 and N = 10
RATIO = 10


def units(text):
    """Diode-connected npn13G2 units with collector and base on vbe1 and on ptat."""
    count = {"vbe1": 0, "ptat": 0}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 5 or plain[-1].lower() != "npn13g2":
            continue
        collector, base = plain[0].lower(), plain[1].lower()
        if collector == base and collector in count:
            count[collector] += 1
        elif collector in count or base in count:
            raise ValueError(f"an npn13G2 on the pair's nets that is not diode-connected: {line.strip()}")
        if any(word.lower().startswith("m=") for word in words[1:]):
            raise ValueError(f"an npn13G2 with m=, which shares one mismatch draw: {line.strip()}")
    return count


def check(text):
    """The pair's units, or ValueError unless Q2 holds exactly ten times Q1's."""
    count = units(text)
    q1, q2 = count["vbe1"], count["ptat"]
    if q1 == 0 or q2 != RATIO * q1:
        raise ValueError(f"npn pair Q1:Q2 is {q1}:{q2}, not 1:{RATIO}")
    return q1, q2
