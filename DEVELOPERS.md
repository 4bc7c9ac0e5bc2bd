# Working on funnel-rail

The README says how to build the macro and run its tests. This page holds the rules that every change follows.

## Locked limits

The specification's limits live in `signoff/*.limits.toml`, which are copies of the locked files and are never edited. When the locked set changes, copy it again from the shared tree beside the project:

    rsync -rl --exclude pending ../shared/lock/ .

`signoff lock` then compares the project with the locked set. CI never reads the shared tree, because `signoff run` compares the lock itself.

## Rules

- Everything in the project is in English (code, comments, names, docs and commit messages). Cite a foreign title in translation.
- Ask a package registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- A figure that is not met, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason. Nothing else is skipped.
- A limit is never eased, and a design is never made weaker so that a planted fault gets caught. A planted fault is a patch that a test applies to a copy.
- Every figure in the documents names the run that made it and says whether it comes from the model, the schematic or the extracted layout.

## Runs

While you work, run one bench at one corner:

    signoff sim signoff/funnel_rail.toml BENCH --corner tt_27C_1v80 [--at vref=1.0] [--samples 0]

Every ngspice run uses one thread (`set num_threads=1`), a run folder of its own and fixed seeds, and is bounded by a count of steps or samples, never by seconds. The whole sign-off (`make signoff`) takes about half an hour on 8 cores, so it runs once, at the end of a change. Record each design failure in `doc/design_notes.md` with its cause and fix, and each attempt at a missed figure with what changed, the figure it gave and why it fell short.

## Style

Follow the style paragraph of the specification. A source file begins with a title a few words long, each step has a short comment above it that begins with a verb, and each device size carries its reason beside it. Documents are written as a user guide.
