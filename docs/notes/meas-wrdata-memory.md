# meas: wrdata reader took 1.2 GB for a 4 µs loop record

- Failed: reading benches/behavioural.cir's record (1.01 M rows × 7 columns, 114 MB of text; tt) with
  `read_wrdata` peaked at 1.17 GB of memory, too much beside six other helpers and for the transistor
  loop's longer records.
- Cause: the first cut split every row in Python to count its columns and then joined all rows into one
  string to parse: several full copies of the text at once.
- Fix: check the file's last byte for the newline a cut file lacks and the header's names, then parse
  with numpy's C `loadtxt`, which itself rejects a row of another width or a non-number. Peak for the
  whole bench (ngspice run, read, judge, plot) is now 290 MB; the read takes 1.3 s.
