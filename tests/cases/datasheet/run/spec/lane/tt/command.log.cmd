cd /work/tiny && bash -e -o pipefail -c '.venv/bin/python benches/lane.py'
