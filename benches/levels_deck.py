"""Forced-code frames for the levels bench: one a segment and polarity, with
that segment's 16 codes stepped through one hold, F8 to F15."""

SLOTS = 16
RISE_S = 5e-9


def frame_codes():
    for segment in range(8):
        for positive in (True, False):
            yield positive, segment


def character(positive, segment, step):
    return (0x80 if positive else 0) | (~(segment << 4 | step) & 0x7F)


def slot_end(ready_edge, frame, step):
    """Falling-edge count at the end of a code's slot; the first slot starts at F8."""
    return ready_edge + 16 * frame + 9 + 7 * (step + 1) / SLOTS


def sources(ready_edge):
    """PWL sources for ovr_en and ovr_code, forcing every frame after ready."""
    lines = ["vovr ovr_en 0 {vdd}"]
    for bit in range(7, -1, -1):
        points = ["0 0"]
        level = "0"
        for frame, (positive, segment) in enumerate(frame_codes()):
            for step in range(SLOTS):
                new = "{vdd}" if character(positive, segment, step) >> bit & 1 else "0"
                if new == level:
                    continue
                start = ready_edge + 16 * frame
                when = f"({start}+0.05)*tclk" if step == 0 else f"({start}+9+7*{step}/{SLOTS})*tclk"
                if frame == 0 and step == 0:
                    when = "0.5u"
                points += [f"{{{when}}} {level}", f"{{{when}+{RISE_S:g}}} {new}"]
                level = new
        lines.append(f"voc{bit} oc{bit} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines)
