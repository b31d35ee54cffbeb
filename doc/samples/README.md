# Findings samples

These files are copies of what `bidex qa cells.txt --ref shipped --delay-margin 10% --jobs 8` wrote to `build/qa/` at commit 2d9722a on an 8-core machine on 2026-12-22, in 555 s. Each file names that run in its second paragraph. The run compared the cell models of the release run at commit f1f44ca, whose reports are in `doc/runs/`.

| file | holds |
|---|---|
| `sg13g2_a22oi_1.md` | the AOI22 case cell: its uncovered rows, 18 delay defects and the arcs against the shipped tables |
| `sg13g2_buf_8.md` | the finger opens of the output stage as weak drive |
| `summary.md` | the counts of all eight cells |
| `*_hist.png` | the histograms the two findings files show |
