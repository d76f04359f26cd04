cd . && bash -e -o pipefail -c "python3 -m botkeep.qcrit"
