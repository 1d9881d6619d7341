cd /work/wt/records && bash -e -o pipefail -c '.venv/bin/python benches/lane.py'
