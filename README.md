# isocsm

isocsm characterises ASAP7 standard cells as current-source models (CSM) at corners that the user names, plays the models back in its own iterated-timing-analysis solver, and writes Liberty for corners that the kit does not ship. Every table comes from the project's own ngspice runs on the kit's extracted netlists, with BSIM-CMG loaded through the kit's bsimcmg.osdi and the 7nm_TT, 7nm_FF and 7nm_SS model cards. The method is described in doc/ and the design review in doc/design_review.rst.

## 1 Status

The build, the sign-off configurations and the CI script are in place. The stages are being built in the order of the issues, and signoff/pending lists every part of the specification that is not built or not met yet. Until the characterisation stage writes Liberty, `make lib` and CI fail at the characterise step.

## 2 Requirements

The packages below are installed by .ci/run from Debian. ngspice, OpenSTA (sta), Yosys and `signoff` must be on PATH, and $PDK_ROOT and $FLOW_HOME must point at the kit and the flow.

| package | use |
|---|---|
| cmake, g++, ccache | build |
| libeigen3-dev, libboost-dev | solver, exact rationals |
| libtomlplusplus-dev, libcli11-dev, nlohmann-json3-dev, libfmt-dev | configuration, command line, model files |
| libssl-dev, zlib1g-dev | cache keys, gzip Liberty |
| libgtest-dev | unit tests |
| gnuplot-nox, parallel | plots, external executors |

## 3 Use

The test command is `make check`, which builds the project and runs every unit test with ctest. The main job is `make lib`, which characterises the default cells of cells/cells.toml at the corners of cells/corners.toml. A corner that the kit ships is characterised only with --against-kit, and its library is written under build/check/ as isocsm_check_CORNER, so that it cannot be taken for a deliverable.

## 4 Sign-off

Sign-off uses the machine's `signoff` command, a tool that the project needs and does not re-implement. `signoff run signoff/isocsm_ci.toml` judges the CI sample and `signoff run signoff/isocsm.toml` the full library. The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and no release is cut while that list holds a row.
