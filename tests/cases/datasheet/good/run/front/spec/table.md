| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandwidth of the front end alone | at least 500 | 640.5 | MHz | ss_hot | 640.5 | 910 | met |
