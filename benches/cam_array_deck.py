#!/usr/bin/env python3
"""Writes benches/cam_array_search.sp, the placed array's one-search deck (python3 benches/cam_array_deck.py)."""
from pathlib import Path

WORDS = 16
BITS = 16
KEY = 0xAAAA
CODE = 7
SAMPLE_NS = 3.2
START_NS = 1.1

# word 15 misses in bit 15, the column farthest from the latches; word 7 in bit 0, the nearest
STORED = {word: KEY for word in range(WORDS)}
STORED[15] = KEY ^ (1 << 15)
STORED[7] = KEY ^ 1

HEADER = """CENTAM placed array: one search through the extracted core, sense column, replica timing block and driver row

* Written by benches/cam_array_deck.py; edit that script and run it again rather than this file.
* Every word holds the key 0xAAAA except word 15, which misses in bit 15 (the column farthest
* from the latches), and word 7, which misses in bit 0. Cells, matchlines and valid bits start by
* initial condition and rml from its precharge. The run starts from those conditions (uic, as the
* macro's benches do) and settles for 0.5 ns. The driver row latches the key on ck, the precharge
* ends, and sen and se_en rise together, so se fires from the replica at code 7.
* correct_flags counts the flags that are right at the sampling time.

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vck ck_in 0 pwl(0 0 500p 0 550p {vdd})
Vpre pre_in 0 pwl(0 0 1000p 0 1050p {vdd})
Vsen sen_in 0 pwl(0 0 1200p 0 1250p {vdd})

* kit buffers into the array
xbuf_ck ck ck_in vdd 0 sg13g2_buf_4
xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_4
xbuf_sen sen sen_in vdd 0 sg13g2_buf_16
xbuf_se_en se_en sen_in vdd 0 sg13g2_buf_4
"""


def level(bit):
    return "high" if bit else "low"


def main():
    lines = [HEADER.rstrip("\n")]
    for bit in range(BITS):
        lines.append(f"xbuf_din{bit} din{bit} {level(KEY >> bit & 1)} vdd 0 sg13g2_buf_1")
    for bit in range(4):
        lines.append(f"xbuf_trim{bit} trim{bit} {level(CODE >> bit & 1)} vdd 0 sg13g2_buf_1")

    ports = [f"din{b}" for b in reversed(range(BITS))] + ["low"] * BITS + ["ck", "sen", "low"]
    ports += ["low"] * WORDS + ["pre_b", "se_en", "low", "low"]
    ports += [f"trim{b}" for b in reversed(range(4))]
    ports += [f"match{w}" for w in reversed(range(WORDS))] + ["vddp", "vdd", "0", "cam_array"]
    lines.append("")
    lines.append("* din, mask, ck, sen, wen, wl, pre_b, se_en, clr, frst, trim, match, supplies")
    text = "xarr"
    for port in ports:
        if len(text) + len(port) > 98:
            lines.append(text)
            text = "+"
        text += " " + port
    lines.append(text)

    lines.append("")
    lines.append("* flag loads: an sg13g2_buf_2 input and 20 fF, as in the macro's benches")
    for word in range(WORDS):
        lines.append(f"xload{word} flag_out{word} match{word} vdd 0 sg13g2_buf_2")
        lines.append(f"Cload{word} match{word} 0 20f")

    lines.append("")
    lines.append("* stored words, valid bits and precharged matchlines")
    for word in range(WORDS):
        entries = []
        for bit in range(BITS):
            cell = f"xarr.xcore.xcell[{word * BITS + bit}]"
            one = STORED[word] >> bit & 1
            entries.append(f"v({cell}.q)={{vdd}}" if one else f"v({cell}.q)=0")
            entries.append(f"v({cell}.qb)=0" if one else f"v({cell}.qb)={{vdd}}")
        for start in range(0, len(entries), 8):
            lines.append(".ic " + " ".join(entries[start:start + 8]))
    for word in range(WORDS):
        lines.append(f".ic v(xarr.xcol.xva[{word}].v)={{vdd}} v(xarr.xcol.xva[{word}].vb)=0 v(xarr.ml[{word}])={{vdd}}")
    lines.append(".ic v(xarr.rml)={vdd}")

    lines.append("")
    lines.append(f".tran 50p {SAMPLE_NS + 0.1:.1f}n 0 50p uic")
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    saves = " ".join(f"v(match{w})" for w in range(WORDS))
    lines.append(f"save v(sen) v(xarr.se) v(vdd) {saves}")
    lines.append("run")
    lines.append("rusage trantime")
    lines.append(f"meas tran supply find v(vdd) at={SAMPLE_NS}n")
    lines.append("let half = 0.5 * supply")
    lines.append(f"meas tran t_sen when v(sen)=$&half rise=1 from={START_NS}n")
    lines.append(f"meas tran t_se when v(xarr.se)=$&half rise=1 from={START_NS}n")
    lines.append("let correct = 0")
    lines.append("let last = 0")
    for word in range(WORDS):
        hit = STORED[word] == KEY
        lines.append(f"meas tran flag{word} find v(match{word}) at={SAMPLE_NS}n")
        if hit:
            lines.append(f"if flag{word} > half")
            lines.append("  let correct = correct + 1")
            lines.append(f"  meas tran rise{word} when v(match{word})=$&half rise=1 from={START_NS}n")
            lines.append(f"  if rise{word} > last")
            lines.append(f"    let last = rise{word}")
            lines.append("  end")
            lines.append("end")
        else:
            lines.append(f"if flag{word} < half")
            lines.append("  let correct = correct + 1")
            lines.append("end")
    lines.append("let se_delay_ps = (t_se - t_sen) * 1e12")
    lines.append("let se_to_flag_ps = (last - t_se) * 1e12")
    lines.append('echo "correct_flags = $&correct"')
    lines.append('echo "se_delay_ps = $&se_delay_ps"')
    lines.append('echo "se_to_flag_ps = $&se_to_flag_ps"')
    lines.append(".endc")
    lines.append("")
    lines.append(".end")
    path = Path(__file__).with_name("cam_array_search.sp")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
