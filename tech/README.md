# tech/: SKY130 design-rule table

`sky130_rules.csv` is a transcription of the `drc` section of
`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (Magic's DRC of record). It covers the rules a
standard cell touches on diff/tap, poly, licon1, li1, mcon, met1, via, met2, nwell, nsdm/psdm,
hvtp and lvtn. Rules only for MV devices, SRAM core cells, resistors, varactors, deep n-well and
met3 and up are left out. `tech.mk` defines `RULES_CSV` (the absolute path) for make and the core.

## Columns
`rule,kind,layer,other,value_nm,tech_line,tech_text`. Plain CSV (RFC 4180). Only `tech_text`
needs quoting (it holds commas and `"`), and it is the last column: a simple reader can split the
first six commas and unquote the rest.

- `rule`: the rule name in the Magic message's parentheses, with spaces removed. When one kit
  name covers several tech lines, every row for it gets a suffix `@tag` (for example
  `licon.1@pc`, `licon.11@sc`, `poly.7@pfet`). The part before `@` is the kit name. A name is
  either used once with no suffix or only with suffixes. `@std` is the ordinary-FET form and
  `@sc` is the standard-cell (`scnfet`/`scpfet`, under areaid.standardc) form. Our cells are
  checked against `@sc`.
- `kind`: `width`, `spacing`, `wide_spacing` (spacing next to wide metal), `enclosure`
  (all-sides surround, `absence_illegal`), `enclosure_dir` (Magic `directional` surround: the
  value is needed on two opposite sides only, "in one direction"), `extension` (Magic
  `overhang`/`extend`), and `area`.
- `layer`, `other`: kit drawing layers (diff, tap, poly, licon1, li1, mcon, met1, via, met2,
  nwell, nsdm, psdm, hvtp, lvtn). For enclosure and extension, `layer` is the outer or extending
  layer and `other` is the inner one. These two columns are our reading of the Magic type lists.
  The test does not check them.
- `value_nm`: an integer in nm. Area rules are in **nm²** (integer; met1.6 = 83000 nm² = 0.083 µm²).
- `tech_line`: the 1-based line number of the *first* line of the Magic statement. The value or
  the message can sit on a `\`-continued line after it.
- `tech_text`: that line, stripped of whitespace at both ends, exactly as in the tech file.

## Units
In the cifoutput style, `scalefactor 10 nanometers` makes 1 lambda = 10 nm. The drc section's
`scalefactor 10` makes one DRC unit lambda/10 = 1 nm. So the DRC values are already in nm, and
areas are in nm². The test derives this factor from the file; it does not assume it.

## Read these with care
- **via.1a+2\*via.4a (260), via.2-2\*via.4a (60), via.5a-via.4a, met2.5-met2.4**: Magic's
  `via`/`v1` type is the via1 cut *grown by the 0.055 µm met1/met2 enclosure* (via.4a/met2.4
  built into the contact type). These are not cut dimensions. The cut is 0.15 µm, and the
  0.055 µm enclosure does not appear as its own row. Composite rule names are kept as Magic
  spells them.
- **licon.9+psdm.5a (235)**: poly contact to P-diffusion. Magic folds licon.9 into this one rule.
  The required-name test accepts either part of a composite name.
- **licon.11**: 55 nm for ordinary FETs, 50 nm for standard-cell (`sc*`) FETs.
- **diff/tap.2**: 420 nm for ordinary FETs, 360 nm for standard-cell/special FETs.
- **npc / nsdm / psdm / hvtp / lvtn widths and spacings**: Magic does not check these as drawn
  layers. It generates them in cifoutput (NPC = poly contact grown by 0.1 µm and bridged; implants
  bloated from diff/tap). Only the rules the drc section states are here: diff/tap.5 (NSDM/PSDM
  width at sandwiched butting junctions), nsd/psd.5a/5b, nsd/psd.10b, hvtp.4, lvtn.3a/3b/9,
  poly.1b. No NPC rule exists in the drc section. A test asserts this, so a kit update that adds
  one will fail the test.

## How it is checked
`tests/test_rules.py` parses the tech file from `$PDK_ROOT/$PDK` and checks every row:
- the line is in the drc section, matches `tech_text` exactly, and starts a statement;
- the statement type fits `kind`: width/edge4way/cifwidth, spacing/edge4way/cifspacing,
  surround with `absence_illegal` or `directional`, overhang/extend, area, widespacing;
- `value_nm`, converted back to DRC units, equals the statement's argument at that type's
  position (width arg 2, spacing/surround/overhang/extend/edge4way/cifspacing arg 3, area arg 2,
  widespacing arg 4);
- the rule name the message gives in parentheses equals `rule` without its `@tag`.

It also checks that names are unique, that the required rules and layers are present, and the
published anchor values (poly.1a 150, li.1 170, met1.1 140, licon.1 170, mcon.1 170). Other
tests show the checker fails on purpose-made errors: a value off by ±5 nm, a shifted line, a
changed text, kind or name, and a tech file edited to a new value.
Run: `make venv && .venv/bin/python -m pytest -q tests/test_rules.py`.
